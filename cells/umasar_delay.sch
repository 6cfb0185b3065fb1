v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=RDY}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=STB}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=DLY1}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=DLY0}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=IBDLY}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSSA}
T {bias mirrors} -300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 lab=IBDLY}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=IBDLY}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l4 lab=VSSA}
T {diode for the 1 ua from umasar_bias} -160 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=IBDLY}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSSA}
T {1:1 into the pmos diode} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l12 lab=VDDA}
T {pmos diode, the unit of the 4x ramp sources} 40 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -450 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -480 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} -200 -420 0 0 {name=l14 lab=VDDA}
T {holds vbp against the ramp drains} -160 -500 0 0 0.2 0.2 {}
T {input buffer} -300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} -220 0 0 0 {name=l16 lab=RDY}
C {devices/lab_pin.sym} -180 30 0 0 {name=l17 lab=RB}
C {devices/lab_pin.sym} -180 0 0 0 {name=l18 lab=VDDA}
T {input inverter, near minimum to keep the rdy load small} -160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 0 {name=l19 lab=RB}
C {devices/lab_pin.sym} -220 150 0 0 {name=l20 lab=RDY}
C {devices/lab_pin.sym} -180 180 0 0 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} -180 150 0 0 {name=l22 lab=VSSA}
T {half the pmos width} -160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l24 lab=RB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l25 lab=RD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l26 lab=VDDA}
T {second inverter, matches mp2} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l27 lab=RD}
C {devices/lab_pin.sym} -20 150 0 0 {name=l28 lab=RB}
C {devices/lab_pin.sym} 20 180 0 0 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 20 150 0 0 {name=l30 lab=VSSA}
T {half the pmos width} 40 100 0 0 0.2 0.2 {}
T {rising-edge ramp, runs while rdy is high} 200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=MPR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l32 lab=RB}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l33 lab=PR}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l34 lab=VDDA}
T {supply-side switch, no charge dump} 340 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPR2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l35 lab=PR}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l36 lab=VBP}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l37 lab=XR}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l38 lab=VDDA}
T {4x source} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MNR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l39 lab=XR}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l40 lab=RB}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l41 lab=VSSA}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l42 lab=VSSA}
T {reset, each ramp starts from a full reset} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l43 lab=XR}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l46 lab=VSSA}
T {parked low in power-down} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CR2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l47 lab=XR}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l48 lab=B0R}
T {unit, dly0} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CR3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l49 lab=XR}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l50 lab=B1R}
T {two units, dly1} 940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CR4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l51 lab=XR}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l52 lab=B1R}
T {second unit of dly1} 1140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MNR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l53 lab=B0R}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l54 lab=DLY0}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l56 lab=VSSA}
T {bottom-plate switch for the dly0 unit} 740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MNR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l57 lab=B1R}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l58 lab=DLY1}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l60 lab=VSSA}
T {bottom-plate switch for the two dly1 units, twice mnr3} 940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l62 lab=XR}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l63 lab=TR}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l64 lab=VDDA}
T {threshold inverter, drives the latch input} 1140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MNR5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l65 lab=TR}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l66 lab=XR}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l68 lab=VSSA}
T {minimum nmos of the threshold inverter} 1140 100 0 0 0.2 0.2 {}
T {falling-edge ramp, runs while rdy is low} 1400 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=MPF1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l70 lab=RD}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l71 lab=PF}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l72 lab=VDDA}
T {supply-side switch, no charge dump} 1540 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPF2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l73 lab=PF}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l75 lab=XF}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l76 lab=VDDA}
T {4x source} 1540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MNF1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l77 lab=XF}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l78 lab=RD}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l80 lab=VSSA}
T {reset, each ramp starts from a full reset} 1540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l81 lab=XF}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l84 lab=VSSA}
T {parked low in power-down} 1740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 0 0 {name=CF2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l85 lab=XF}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l86 lab=B0F}
T {unit, dly0} 1940 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -300 0 0 {name=CF3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l87 lab=XF}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l88 lab=B1F}
T {two units, dly1} 2140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=CF4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l89 lab=XF}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l90 lab=B1F}
T {second unit of dly1} 2340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=MNF3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l91 lab=B0F}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l92 lab=DLY0}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l94 lab=VSSA}
T {bottom-plate switch for the dly0 unit} 1940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=MNF4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l95 lab=B1F}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l96 lab=DLY1}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l98 lab=VSSA}
T {bottom-plate switch for the two dly1 units, twice mnf3} 2140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MPF3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l100 lab=XF}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l101 lab=TF}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l102 lab=VDDA}
T {threshold inverter, drives the latch input} 2340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=MNF5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l103 lab=TF}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l104 lab=XF}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l106 lab=VSSA}
T {minimum nmos of the threshold inverter} 2340 100 0 0 0.2 0.2 {}
T {set-reset latch, pd forces stb low} 2700 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -450 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -480 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=l108 lab=TR}
C {devices/lab_pin.sym} 2820 -420 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 2820 -450 0 0 {name=l110 lab=VDDA}
T {latch nand of tr and qb, twice minimum, drives only gates in the cell} 2840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -450 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -480 0 0 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 2980 -450 0 0 {name=l112 lab=QB}
C {devices/lab_pin.sym} 3020 -420 0 0 {name=l113 lab=Q}
C {devices/lab_pin.sym} 3020 -450 0 0 {name=l114 lab=VDDA}
T {matches mp4} 3040 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 0 {name=l115 lab=Q}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l116 lab=TR}
C {devices/lab_pin.sym} 2820 -270 0 0 {name=l117 lab=NQ}
C {devices/lab_pin.sym} 2820 -300 0 0 {name=l118 lab=VSSA}
T {series pair, matches mp4} 2840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l119 lab=NQ}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l120 lab=QB}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l121 lab=VSSA}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l122 lab=VSSA}
T {matches mn5} 2840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -450 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -480 0 0 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 3180 -450 0 0 {name=l124 lab=TF}
C {devices/lab_pin.sym} 3220 -420 0 0 {name=l125 lab=QB}
C {devices/lab_pin.sym} 3220 -450 0 0 {name=l126 lab=VDDA}
T {nand of tf, q and pdb, matches mp4} 3240 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -450 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -480 0 0 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 3380 -450 0 0 {name=l128 lab=Q}
C {devices/lab_pin.sym} 3420 -420 0 0 {name=l129 lab=QB}
C {devices/lab_pin.sym} 3420 -450 0 0 {name=l130 lab=VDDA}
T {matches mp6} 3440 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -450 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -480 0 0 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l132 lab=PDB}
C {devices/lab_pin.sym} 3620 -420 0 0 {name=l133 lab=QB}
C {devices/lab_pin.sym} 3620 -450 0 0 {name=l134 lab=VDDA}
T {matches mp6} 3640 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l135 lab=QB}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l136 lab=TF}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l137 lab=NQB1}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l138 lab=VSSA}
T {stack of three, widened to 1 um for its series resistance} 3240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 0 0 {name=l139 lab=NQB1}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l140 lab=Q}
C {devices/lab_pin.sym} 3220 -120 0 0 {name=l141 lab=NQB2}
C {devices/lab_pin.sym} 3220 -150 0 0 {name=l142 lab=VSSA}
T {matches mn7} 3240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l143 lab=NQB2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l144 lab=PDB}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l145 lab=VSSA}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l146 lab=VSSA}
T {matches mn7} 3240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP9 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l148 lab=QB}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l149 lab=STB}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l150 lab=VDDA}
T {drives 60 ff} 3640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MN10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l151 lab=STB}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l152 lab=QB}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l153 lab=VSSA}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l154 lab=VSSA}
T {half the pmos width} 3640 100 0 0 0.2 0.2 {}
T {power-down} -300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} -220 400 0 0 {name=l156 lab=PD}
C {devices/lab_pin.sym} -180 430 0 0 {name=l157 lab=PDB}
C {devices/lab_pin.sym} -180 400 0 0 {name=l158 lab=VDDA}
T {pd inverter, static only} -160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 550 0 0 {name=MN11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 520 0 0 {name=l159 lab=PDB}
C {devices/lab_pin.sym} -220 550 0 0 {name=l160 lab=PD}
C {devices/lab_pin.sym} -180 580 0 0 {name=l161 lab=VSSA}
C {devices/lab_pin.sym} -180 550 0 0 {name=l162 lab=VSSA}
T {half the pmos width, static only} -160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l163 lab=VDDA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l164 lab=PDB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l165 lab=VBP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l166 lab=VDDA}
T {pmos sources off} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 520 0 0 {name=l167 lab=IBDLY}
C {devices/lab_pin.sym} 180 550 0 0 {name=l168 lab=PD}
C {devices/lab_pin.sym} 220 580 0 0 {name=l169 lab=VSSA}
C {devices/lab_pin.sym} 220 550 0 0 {name=l170 lab=VSSA}
T {nmos mirror off} 240 500 0 0 0.2 0.2 {}
