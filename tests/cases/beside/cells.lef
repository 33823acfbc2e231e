VERSION 5.7 ;
MACRO ha_fa_ema_1
  CLASS CORE ;
  SIZE 8.740 BY 2.720 ;
END ha_fa_ema_1
MACRO sky130_fd_sc_hd__fa_1
  CLASS CORE ;
  SIZE 7.360 BY 2.720 ;
END sky130_fd_sc_hd__fa_1
MACRO ha_fa_axa3_1
  CLASS CORE ;
  SIZE 4.600 BY 2.720 ;
END ha_fa_axa3_1
MACRO nokit_no_size
  CLASS CORE ;
END nokit_no_size
END LIBRARY
