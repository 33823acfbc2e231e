# ----------------------------------------------------------------------------
# run.py  Units through ngspice on one queue
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import os
import subprocess
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from . import deck as decks
from . import units as plans
from .measure import MeasureError, parse
from .models import ModelError
from .tables import TableError, added_points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_power", "fall_power", "rise_load_energy", "fall_load_energy")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FAILURES = (MeasureError, decks.DeckError, ModelError, TableError, plans.UnitError, OSError)


class CharzError(Exception):
    pass


# ----------------------------------------------------------------------------
# One process
# ----------------------------------------------------------------------------

def ngspice(deck_text, folder) -> tuple[str, float]:
    """Run one deck in its own folder on one thread; the log and processor seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text, encoding="utf-8")
    (folder / ".spiceinit").write_text(SPICEINIT, encoding="utf-8")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    try:
        with open(log, "w", encoding="utf-8") as handle:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise CharzError("ngspice is not on PATH") from None
    if process.returncode != 0:
        raise CharzError(f"ngspice exited with {process.returncode}; see {log}")
    return log.read_text(encoding="utf-8"), usage.ru_utime + usage.ru_stime


def run_unit(unit, options=decks.OPTIONS, step_limit=None) -> dict:
    if isinstance(unit, plans.LeakageUnit):
        built = decks.leakage(unit.logic, unit.netlist, unit.models, unit.corner, options)
    else:
        built = decks.build(unit, options, step_limit)
    output, seconds = ngspice(built.text, unit.folder)
    values = parse(output, built.registry)
    if isinstance(unit, plans.LeakageUnit):
        result = reduce_leakage(unit, built, values)
    else:
        result = reduce_unit(unit, built, values)
    result["processor_s"] = seconds
    return result


# ----------------------------------------------------------------------------
# Reduction of one unit
# ----------------------------------------------------------------------------

def reduce_leakage(unit, built, values) -> dict:
    vdd = unit.corner["vdd"]
    return {"leakage_nw": {"".join(map(str, vector)):
                           -vdd * values[built.measures[("leakage", tuple(vector))]] * 1e9
                           for vector in unit.logic.vectors()}}


def reduce_unit(unit, built, values) -> dict:
    """Figures of every point of the unit, keyed by (slew, load)."""
    vdd = unit.corner["vdd"]

    def value(*key):
        return values[built.measures[key]]

    capacitance = None
    if unit.probe is not None:
        rise = -value("charge", "rise", unit.probe)
        fall = value("charge", "fall", unit.probe)
        for edge, charge in (("rise", rise), ("fall", fall)):
            if charge <= 0:
                raise CharzError(f"{unit.pin} {edge} input charge {charge:.3g} C "
                                 "has the wrong sign")
        capacitance = {"rise": rise / vdd * 1e12, "fall": fall / vdd * 1e12}

    points = {}
    if not unit.outputs:
        return {"capacitance": capacitance, "points": points}
    for position, (slew, load) in enumerate(unit.points):
        span = decks.window(slew, unit.cmax)
        energy = _window_energy(unit, position, span, vdd, value)
        figures = {}
        for output, sense in unit.outputs:
            for out in ("rise", "fall"):
                rail = vdd if out == "rise" else 0.0
                level = value("settled", output, out, position)
                if abs(level - rail) > decks.SETTLE * vdd:
                    raise CharzError(f"{output} {out} at slew {slew} ns, load {load} pF "
                                     f"did not settle ({level:.3f} V)")
                figures[(output, out)] = {
                    "delay": value("delay", output, out, position) * 1e9,
                    "slew": value("slew", output, out, position) * 1e9,
                    "power": energy[(output, out)],
                    "load_energy": energy[("load", output, out)]}
        points[(slew, load)] = figures
    return {"capacitance": capacitance, "points": points}


def _window_energy(unit, position, span, vdd, value):
    """Internal energy per moved output in each input-edge window, in pJ.

    The supply's energy less leakage and less the charge that the supply puts
    on the load; where one edge moves several outputs, they share it equally.
    """
    result = {}
    before = value("current", "start", position)
    for edge, start, stop in (("rise", span.rise, span.fall), ("fall", span.fall, span.end)):
        after = value("current", edge, position)
        supply = -vdd * value("supply", edge, position)
        leak = -vdd * (before + after) / 2 * (stop - start) * 1e-9
        charged = 0.0
        for output, sense in unit.outputs:
            out = decks.output_edge(edge, sense)
            load = vdd * value("load", output, out, position)
            result[("load", output, out)] = load * 1e12 if out == "rise" else 0.0
            if out == "rise":
                charged += load
        share = (supply - leak - charged) / len(unit.outputs)
        for output, sense in unit.outputs:
            out = decks.output_edge(edge, sense)
            result[(output, out)] = share * 1e12
        before = after
    return result


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

class Job:
    """The units of one cell at one corner, and their tables once all are in."""

    def __init__(self, logic, corner, slews, loads, netlist, models, devices, folder):
        self.logic, self.corner = logic, corner
        self.slews, self.loads = list(slews), list(loads)
        self.folder = Path(folder)
        self.first = plans.grid(logic, corner, self.slews, self.loads, netlist, models,
                                devices, self.folder / "units")
        self.leakage = plans.LeakageUnit(logic, corner, netlist, models, devices,
                                         self.folder / "units" / "leakage")
        self.results: dict[str, dict] = {}
        self.outstanding = {unit.name for unit in self.first} | {self.leakage.name}
        self.units = [*self.first, self.leakage]
        self.added = None
        self.result = None

    @property
    def name(self):
        return f"{self.logic.name} at {self.corner['name']}"

    def take(self, unit, result) -> list:
        """Keep a unit's figures; the second wave once the grid is complete."""
        self.results[unit.name] = result
        self.outstanding.discard(unit.name)
        more = []
        if self.added is None and not any(u.name in self.outstanding for u in self.first):
            arcs = self.arcs(self.slews, self.loads)
            new_slews, new_loads = added_points(arcs, self.slews, self.loads)
            self.added = {"index_1": new_slews, "index_2": new_loads}
            slews = sorted(set(self.slews) | set(new_slews))
            loads = sorted(set(self.loads) | set(new_loads))
            more = plans.bends(self.first, slews, loads)
            self.slews, self.loads = slews, loads
            self.outstanding |= {unit.name for unit in more}
            self.units += more
        if not self.outstanding and self.added is not None:
            self.result = self.assemble()
        return more

    def arcs(self, slews, loads) -> list[dict]:
        """Tables of every arc on the given index, from every unit taken so far."""
        found: dict[tuple, dict] = {}
        for unit in self.units:
            if isinstance(unit, plans.LeakageUnit) or unit.name not in self.results:
                continue
            for (slew, load), figures in self.results[unit.name]["points"].items():
                for output, sense in unit.outputs:
                    key = (unit.pin, output, sense, unit.state)
                    table = found.setdefault(key, {})
                    table[(slew, load)] = {out: figures[(output, out)] for out in ("rise", "fall")}

        arcs = []
        for (pin, output, sense, state), table in sorted(found.items()):
            arc = {"pin": pin, "output": output, "sense": sense, "state": dict(state)}
            for name in TABLES:
                arc[name] = [[None] * len(loads) for _ in slews]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    if (slew, load) not in table:
                        raise CharzError(f"{self.name}: {pin} to {output} has no figure at "
                                         f"slew {slew} ns, load {load} pF")
                    for out in ("rise", "fall"):
                        figures = table[(slew, load)][out]
                        arc[f"cell_{out}"][i][j] = figures["delay"]
                        arc[f"{out}_transition"][i][j] = figures["slew"]
                        arc[f"{out}_power"][i][j] = figures["power"]
                        arc[f"{out}_load_energy"][i][j] = figures["load_energy"]
            arcs.append(arc)
        return arcs

    def assemble(self) -> dict:
        capacitance = {}
        for pin in self.logic.inputs:
            probes = [self.results[unit.name]["capacitance"] for unit in self.first
                      if unit.pin == pin]
            if not probes or any(probe is None for probe in probes):
                raise CharzError(f"{self.name}: no capacitance point for {pin}")
            capacitance[pin] = {edge: sum(probe[edge] for probe in probes) / len(probes)
                                for edge in ("rise", "fall")}
        return {
            "cell": self.logic.name,
            "corner": self.corner["name"],
            "vdd": self.corner["vdd"],
            "temp": self.corner["temp"],
            "index_1": self.slews,
            "index_2": self.loads,
            "added": self.added,
            "units": len(self.units),
            "processor_s": round(sum(result["processor_s"]
                                     for result in self.results.values()), 2),
            "leakage_nw": self.results[self.leakage.name]["leakage_nw"],
            "capacitance_pf": capacitance,
            "arcs": self.arcs(self.slews, self.loads),
        }


# ----------------------------------------------------------------------------
# The queue
# ----------------------------------------------------------------------------

def run_all(jobs, workers, options=decks.OPTIONS, step_limit=None, report=print) -> list[str]:
    """Every unit of every job on one queue, longest first; the failures, by name.

    A unit that fails drops the rest of its job; the other jobs go on.
    """
    workers = max(1, workers)
    by_key = {(job.logic.name, job.corner["name"]): job for job in jobs}
    pending = [unit for job in jobs for unit in job.units]
    failed: dict[tuple, str] = {}
    running = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while pending or running:
            pending = plans.order(pending)
            while pending and len(running) < workers:
                unit = pending.pop(0)
                running[pool.submit(run_unit, unit, options, step_limit)] = unit
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                unit = running.pop(future)
                if unit.key in failed:
                    continue
                job = by_key[unit.key]
                try:
                    pending += job.take(unit, future.result())
                except (CharzError, *FAILURES) as error:
                    # A measurement error names its cell, corner and unit already.
                    named = isinstance(error, MeasureError)
                    failed[unit.key] = str(error) if named else f"{job.name}, {unit.name}: {error}"
                    pending = [other for other in pending if other.key != unit.key]
                    continue
                if job.result is not None:
                    save(job.result, job.folder / "result.json")
                    report(f"charz: {job.name} done, {job.result['units']} units, "
                           f"{job.result['processor_s']:.1f} processor-s")
    return list(failed.values())


def save(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1) + "\n", encoding="utf-8")
