v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* pfd.sch             Tri-state phase-frequency detector
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -600 -540 0 0 {name=p9 lab=en}
C {devices/opin.sym} -600 -510 0 0 {name=p3 lab=up}
C {devices/opin.sym} -600 -480 0 0 {name=p4 lab=up_b}
C {devices/opin.sym} -600 -450 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -600 -420 0 0 {name=p6 lab=dn_b}
C {devices/iopin.sym} -600 -390 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p8 lab=vss}
T {Phase flip-flops} -150 -330 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrbp_1.sym} 0 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -220 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 -180 0 0 {name=l3 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 90 -220 0 1 {name=l4 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 90 -200 0 1 {name=l36 sig_type=std_logic lab=up_qn}
C {sky130_stdcells/dfrbp_1.sym} 0 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -90 0 0 0 {name=l6 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} -90 20 0 0 {name=l7 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l8 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 90 0 0 1 {name=l37 sig_type=std_logic lab=dn_qn}
T {Both share one reset. fb's D is en_q, so fb sets nothing while en is low} -150 -280 0 0 0.2 0.2 {}
T {Reset path} -150 150 0 0 0.4 0.4 {}
C {sky130_stdcells/o21ai_1.sym} 0 260 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -80 220 0 0 {name=l9 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} -80 260 0 0 {name=l10 sig_type=std_logic lab=en_qb}
C {devices/lab_pin.sym} -80 300 0 0 {name=l38 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 80 260 0 1 {name=l11 sig_type=std_logic lab=reset_n}
C {sky130_stdcells/buf_1.sym} 250 260 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 260 0 0 {name=l12 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 290 260 0 1 {name=l13 sig_type=std_logic lab=reset_b}
T {o21ai_1 and buf_1 take about 100 ps from Q to reset, so both pump} -150 340 0 0 0.2 0.2 {}
T {halves turn fully on at zero phase error (dead zone). While en_q is low
up resets itself, so it pulses at the reset width every ref cycle} -150 360 0 0 0.2 0.2 {}
T {Enable retiming} -150 400 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 250 500 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 500 0 0 {name=l60 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 290 500 0 1 {name=l61 sig_type=std_logic lab=en_qb}
C {sky130_stdcells/dfrtn_1.sym} 0 500 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 480 0 0 {name=l39 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 500 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 520 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 90 480 0 1 {name=l42 sig_type=std_logic lab=en_q}
T {en rises about 1 ns after a ref edge, so it is taken on the falling edge} -150 560 0 0 0.2 0.2 {}
T {and the first edges after release are read within half a period of their} -150 580 0 0 0.2 0.2 {}
T {true phase. en low clears en_q through RESET_B without waiting for ref.} -150 600 0 0 0.2 0.2 {}
T {Switch drivers} 350 -330 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} 450 -240 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -240 0 0 {name=l14 sig_type=std_logic lab=up_qn}
C {devices/lab_pin.sym} 490 -240 0 1 {name=l15 sig_type=std_logic lab=up}
C {sky130_stdcells/inv_2.sym} 450 -160 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -160 0 0 {name=l16 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 490 -160 0 1 {name=l17 sig_type=std_logic lab=up_b}
C {sky130_stdcells/inv_2.sym} 450 -40 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -40 0 0 {name=l18 sig_type=std_logic lab=dn_qn}
C {devices/lab_pin.sym} 490 -40 0 1 {name=l19 sig_type=std_logic lab=dn}
C {sky130_stdcells/inv_2.sym} 450 40 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 40 0 0 {name=l20 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 490 40 0 1 {name=l21 sig_type=std_logic lab=dn_b}
T {up and dn (the pump's drive) each pass one inv_2 from QN, so they stay matched.
While en_q is low dn stays low and up pulses alone, which the pump gives to both halves.} 350 90 0 0 0.2 0.2 {}
T {Wire loads} 700 -330 0 0 0.4 0.4 {}
C {devices/capa.sym} 750 -220 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 -250 0 0 {name=l22 sig_type=std_logic lab=up_q}
C {devices/lab_pin.sym} 750 -190 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 -220 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 -250 0 0 {name=l24 sig_type=std_logic lab=dn_q}
C {devices/lab_pin.sym} 850 -190 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 -220 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 950 -250 0 0 {name=l26 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 950 -190 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1050 -220 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 -250 0 0 {name=l43 sig_type=std_logic lab=up_qn}
C {devices/lab_pin.sym} 1050 -190 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1150 -220 0 0 {name=Cw9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1150 -250 0 0 {name=l45 sig_type=std_logic lab=dn_qn}
C {devices/lab_pin.sym} 1150 -190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1250 -220 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1250 -250 0 0 {name=l47 sig_type=std_logic lab=en_q}
C {devices/lab_pin.sym} 1250 -190 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 750 -60 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 -90 0 0 {name=l28 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/capa.sym} 850 -60 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 850 -90 0 0 {name=l30 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 -60 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 950 -90 0 0 {name=l32 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1050 -60 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 -90 0 0 {name=l34 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Cw1 to Cw10 are estimated wire loads} 700 0 0 0 0.2 0.2 {}
