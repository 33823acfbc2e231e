* ring_axa3r.sp  Gated ring oscillator of ha_fa_axa3r_1 stages
* ----------------------------------------------------------------------------

* ha_fa_axa3r_1 is not in the library's cell list yet, so the deck brings its
* schematic. signoff drops this copy and simulates its own once the cell is
* listed.
.include "$ROOT/cdl/ha_fa_axa3r_1.cdl"

.param vdd=1.8

* supplies and enable
vpwr    vpwr   0 {vdd}
venable enable 0 pwl(0 0 1n 0 1.05n {vdd})

* enable gate
* The ring holds the enable gate and four stages, each inverting once
* (COUT = A at B = 0, CIN = 1, then ha_inv_1), so five inversions. The stage
* count must stay even to keep the count of inversions odd.
xenable ring enable 0 0 vpwr vpwr n0 sky130_fd_sc_hd__nand2_1

* stages, B = 0, CIN = 1, A to COUT
* A low passes through the transmission gate on x and a high comes from CIN
* through the one on xb, so both edges reach the rails. The path and ties are
* those of the ha_fa_axa3_1 ring, so the two rings compare stage for stage.
xadd1 n0 0 vpwr 0 0 vpwr vpwr c1 s1 ha_fa_axa3r_1
xinv1 c1 0 0 vpwr vpwr n1 ha_inv_1
xadd2 n1 0 vpwr 0 0 vpwr vpwr c2 s2 ha_fa_axa3r_1
xinv2 c2 0 0 vpwr vpwr n2 ha_inv_1
xadd3 n2 0 vpwr 0 0 vpwr vpwr c3 s3 ha_fa_axa3r_1
xinv3 c3 0 0 vpwr vpwr n3 ha_inv_1
xadd4 n3 0 vpwr 0 0 vpwr vpwr c4 s4 ha_fa_axa3r_1
xinv4 c4 0 0 vpwr vpwr ring ha_inv_1

* Rising crossings of n0 are counted from 4 ns to the end of the run at
* 20 ns, which leaves 3 ns for start-up after the enable. The count less one
* is the number of full periods between the first and the last crossing.
.control
set num_threads=1
tran 10p 20n
let half = mean(v(vpwr)) / 2
meas tran first_rise when v(n0)=$&half rise=1 from=4n
meas tran last_rise when v(n0)=$&half rise=last from=4n

let high   = v(n0) gt half
let inside = time gt 4n
let last   = length(high) - 1
let rises  = high[1, last] * (1 - high[0, last - 1]) * inside[1, last]
let periods = mean(rises) * length(rises) - 1
let frequency_mhz = periods / (last_rise - first_rise) / 1e6
print periods frequency_mhz
quit
.endc
.end
