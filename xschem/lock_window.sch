v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* lock_window.sch     Edge-comparing lock window
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=outside}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=vss}
T {Delay lines} -150 -330 0 0 0.4 0.4 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 -250 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -250 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l2 sig_type=std_logic lab=ref_late_1}
C {sky130_stdcells/buf_1.sym} 150 -250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 -250 0 0 {name=l3 sig_type=std_logic lab=ref_late_1}
C {devices/lab_pin.sym} 190 -250 0 1 {name=l4 sig_type=std_logic lab=ref_late}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 -130 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -130 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l6 sig_type=std_logic lab=fb_late_1}
C {sky130_stdcells/buf_1.sym} 150 -130 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 -130 0 0 {name=l7 sig_type=std_logic lab=fb_late_1}
C {devices/lab_pin.sym} 190 -130 0 1 {name=l8 sig_type=std_logic lab=fb_late}
T {clkdlybuf4s50_1 and buf_1 in each line. With the flop setup added} -150 -80 0 0 0.2 0.2 {}
T {the window edge sits near 0.55 ns at ff and 0.95 ns at ss} -150 -60 0 0 0.2 0.2 {}
T {dlygate4sd3_1 is not used because ngspice stops on its pfet_01v8_hvt} -150 -30 0 0 0.2 0.2 {}
T {(W 0.42, L 0.5) at ss, where the kit model fails its parameter check} -150 -10 0 0 0.2 0.2 {}
T {Edge comparison} -150 10 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} 0 120 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 100 0 0 {name=l9 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -90 120 0 0 {name=l10 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} -90 140 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 90 100 0 1 {name=l12 sig_type=std_logic lab=ref_leads}
C {sky130_stdcells/dfrtp_1.sym} 0 260 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 240 0 0 {name=l13 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 260 0 0 {name=l14 sig_type=std_logic lab=fb_late}
C {devices/lab_pin.sym} -90 280 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 90 240 0 1 {name=l16 sig_type=std_logic lab=fb_leads}
T {Each flop is clocked by one input and samples the other one delayed} -150 320 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 350 190 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 290 170 0 0 {name=l17 sig_type=std_logic lab=ref_leads}
C {devices/lab_pin.sym} 290 210 0 0 {name=l18 sig_type=std_logic lab=fb_leads}
C {devices/lab_pin.sym} 410 190 0 1 {name=l19 sig_type=std_logic lab=outside}
T {Wire loads} 600 -330 0 0 0.4 0.4 {}
C {devices/capa.sym} 650 -220 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 650 -250 0 0 {name=l20 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 650 -190 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/capa.sym} 750 -220 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 -250 0 0 {name=l22 sig_type=std_logic lab=fb_late}
C {devices/lab_pin.sym} 750 -190 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 -220 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 -250 0 0 {name=l24 sig_type=std_logic lab=ref_leads}
C {devices/lab_pin.sym} 850 -190 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 -220 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 950 -250 0 0 {name=l26 sig_type=std_logic lab=fb_leads}
C {devices/lab_pin.sym} 950 -190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1050 -220 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 -250 0 0 {name=l28 sig_type=std_logic lab=outside}
C {devices/lab_pin.sym} 1050 -190 0 0 {name=l29 sig_type=std_logic lab=vss}
T {Cw1 to Cw5 are estimated wire loads} 600 -160 0 0 0.2 0.2 {}
