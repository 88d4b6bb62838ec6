* ------------------------------------------------------------------
* divider.spice       Feedback divider by 32 with count output
* ------------------------------------------------------------------

.subckt divider inp inn fb fb_count nbias vdd vss

* ==================================================================
* Clock input level
* ==================================================================

* Both CML stages take their clock at about 0.67 vdd, below their own
* output level, because a direct connection leaves the clock pair in
* triode and the stage free-running.
xr_level_top  vdd     level  vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=5   mult=1 m=1
xr_level_bot  level   vss    vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=10  mult=1 m=1
xc_level      level   vss         sky130_fd_pr__cap_mim_m3_1  W=10    L=10  MF=1   m=1

* ==================================================================
* First stage, 4 to 2 GHz
* ==================================================================

* Tank coupling
xc_tank_p     inp     tank_ac_p   sky130_fd_pr__cap_mim_m3_1  W=6     L=6   MF=1   m=1
xc_tank_n     inn     tank_ac_n   sky130_fd_pr__cap_mim_m3_1  W=6     L=6   MF=1   m=1
xr_tank_p     level   tank_ac_p  vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=9  mult=1 m=1
xr_tank_n     level   tank_ac_n  vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=9  mult=1 m=1

xdiv2   tank_ac_p  tank_ac_n  div2_p  div2_n  nbias  vdd  vss  cml_div2

* ==================================================================
* Second stage, 2 to 1 GHz
* ==================================================================

* Interstage coupling
xc_half_p     div2_p  div2_ac_p   sky130_fd_pr__cap_mim_m3_1  W=6     L=6   MF=1   m=1
xc_half_n     div2_n  div2_ac_n   sky130_fd_pr__cap_mim_m3_1  W=6     L=6   MF=1   m=1
xr_half_p     level   div2_ac_p  vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=9  mult=1 m=1
xr_half_n     level   div2_ac_n  vss  sky130_fd_pr__res_xhigh_po  W=0.35  L=9  mult=1 m=1

xdiv4   div2_ac_p  div2_ac_n  div4_p  div4_n  nbias  vdd  vss  cml_div2

* ==================================================================
* CMOS stages, 1 GHz to fb and fb_count
* ==================================================================

xconvert  div4_p  div4_n  div4  nbias  vdd  vss  cml_to_cmos

xdiv8      div4   div8      div8_b      vdd  vss  tspc_div2
xdiv16     div8   div16     div16_b     vdd  vss  tspc_div2
xdiv32     div16  fb        fb_b        vdd  vss  tspc_div2
xdiv64     fb     fb_count  fb_count_b  vdd  vss  tspc_div2

.ends divider
