v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -230 -20 -300 {lab=VDDA}
N 220 -230 220 -300 {lab=VDDA}
N -20 130 -20 300 {lab=VSSA}
N -20 -200 -130 -200 {lab=VDDA}
N -130 -200 -130 -300 {lab=VDDA}
N -20 100 -130 100 {lab=VSSA}
N -130 100 -130 300 {lab=VSSA}
N 220 -200 330 -200 {lab=VDDA}
N 330 -200 330 -300 {lab=VDDA}
N 220 100 330 100 {lab=VSSA}
N 330 100 330 200 {lab=VSSA}
N 330 200 330 300 {lab=VSSA}
N 20 -200 100 -200 {lab=VBP}
N 100 -200 180 -200 {lab=VBP}
N 100 -200 100 -150 {lab=VBP}
N 100 -150 220 -150 {lab=VBP}
N 220 -170 220 -150 {lab=VBP}
N 220 -150 220 70 {lab=VBP}
N 20 100 100 100 {lab=VBN}
N 100 100 180 100 {lab=VBN}
N 100 100 100 50 {lab=VBN}
N 100 50 -20 50 {lab=VBN}
N -20 -170 -20 50 {lab=VBN}
N -20 50 -20 70 {lab=VBN}
N 220 130 220 150 {lab=NR}
N 220 150 220 170 {lab=NR}
N 220 230 220 300 {lab=VSSA}
N 240 200 330 200 {lab=VSSA}
N 450 -230 450 -300 {lab=VDDA}
N 450 -200 560 -200 {lab=VDDA}
N 560 -200 560 -300 {lab=VDDA}
N 220 -150 450 -150 {lab=VBP}
N 450 -150 600 -150 {lab=VBP}
N 600 -150 660 -150 {lab=VBP}
N 660 -150 910 -150 {lab=VBP}
N 450 -170 450 -150 {lab=VBP}
N 660 -150 660 -200 {lab=VBP}
N 660 -200 680 -200 {lab=VBP}
N 910 -150 910 -200 {lab=VBP}
N 910 -200 930 -200 {lab=VBP}
N 720 -230 720 -300 {lab=VDDA}
N 720 -200 830 -200 {lab=VDDA}
N 830 -200 830 -300 {lab=VDDA}
N 970 -230 970 -300 {lab=VDDA}
N 970 -200 1080 -200 {lab=VDDA}
N 1080 -200 1080 -300 {lab=VDDA}
N 720 -170 720 -80 {lab=IBVCM}
N 720 -80 1150 -80 {lab=IBVCM}
N 970 -170 970 -130 {lab=IBDLY}
N 970 -130 1150 -130 {lab=IBDLY}
N -130 -300 -20 -300 {lab=VDDA}
N -20 -300 220 -300 {lab=VDDA}
N 220 -300 330 -300 {lab=VDDA}
N 330 -300 450 -300 {lab=VDDA}
N 450 -300 560 -300 {lab=VDDA}
N 560 -300 720 -300 {lab=VDDA}
N 720 -300 830 -300 {lab=VDDA}
N 830 -300 970 -300 {lab=VDDA}
N 970 -300 1080 -300 {lab=VDDA}
N -130 300 -20 300 {lab=VSSA}
N -20 300 220 300 {lab=VSSA}
N 220 300 330 300 {lab=VSSA}
N -680 520 -680 450 {lab=VDDA}
N -680 780 -680 850 {lab=VSSA}
N -680 550 -570 550 {lab=VDDA}
N -570 550 -570 450 {lab=VDDA}
N -680 750 -570 750 {lab=VSSA}
N -570 750 -570 850 {lab=VSSA}
N -720 550 -740 550 {lab=PD}
N -740 550 -740 650 {lab=PD}
N -740 650 -740 750 {lab=PD}
N -740 750 -720 750 {lab=PD}
N -740 750 -740 900 {lab=PD}
N -380 520 -380 450 {lab=VDDA}
N -380 780 -380 850 {lab=VSSA}
N -380 550 -270 550 {lab=VDDA}
N -270 550 -270 450 {lab=VDDA}
N -380 750 -270 750 {lab=VSSA}
N -270 750 -270 850 {lab=VSSA}
N -420 550 -440 550 {lab=PD}
N -440 550 -440 650 {lab=PD}
N -440 650 -440 750 {lab=PD}
N -440 750 -420 750 {lab=PD}
N -440 750 -440 900 {lab=PD}
N -680 580 -680 650 {lab=PDB}
N -680 650 -680 720 {lab=PDB}
N -380 580 -380 650 {lab=SU}
N -380 650 -380 720 {lab=SU}
N -380 650 -120 650 {lab=SU}
N -120 650 250 650 {lab=SU}
N 250 650 360 650 {lab=SU}
N 360 650 360 750 {lab=SU}
N 360 750 410 750 {lab=SU}
N -120 650 -120 720 {lab=SU}
N -120 780 -120 850 {lab=VSSA}
N -120 750 -270 750 {lab=VSSA}
N 100 100 100 560 {lab=VBN}
N 100 560 100 690 {lab=VBN}
N 100 690 100 750 {lab=VBN}
N 100 750 -80 750 {lab=VBN}
N 100 690 170 690 {lab=VBN}
N 170 690 170 720 {lab=VBN}
N 130 750 130 900 {lab=PD}
N 170 780 170 850 {lab=VSSA}
N 170 750 280 750 {lab=VSSA}
N 280 750 280 850 {lab=VSSA}
N 450 -150 450 720 {lab=VBP}
N 450 780 450 850 {lab=VSSA}
N 450 750 560 750 {lab=VSSA}
N 560 750 560 850 {lab=VSSA}
N -680 650 -520 650 {lab=PDB}
N -520 650 -520 380 {lab=PDB}
N -520 380 -100 380 {lab=PDB}
N -100 380 390 380 {lab=PDB}
N 390 380 390 -200 {lab=PDB}
N 390 -200 410 -200 {lab=PDB}
N -720 450 -680 450 {lab=VDDA}
N -680 450 -570 450 {lab=VDDA}
N -570 450 -380 450 {lab=VDDA}
N -380 450 -270 450 {lab=VDDA}
N -720 850 -680 850 {lab=VSSA}
N -680 850 -570 850 {lab=VSSA}
N -570 850 -380 850 {lab=VSSA}
N -380 850 -270 850 {lab=VSSA}
N -270 850 -120 850 {lab=VSSA}
N -120 850 170 850 {lab=VSSA}
N 170 850 280 850 {lab=VSSA}
N 280 850 450 850 {lab=VSSA}
N 450 850 560 850 {lab=VSSA}
N -900 900 -740 900 {lab=PD}
N -740 900 -440 900 {lab=PD}
N -440 900 130 900 {lab=PD}
C {devices/ipin.sym} -900 900 0 0 {name=p1 lab=PD}
C {devices/opin.sym} 1150 -80 0 0 {name=p2 lab=IBVCM}
C {devices/opin.sym} 1150 -130 0 0 {name=p3 lab=IBDLY}
C {devices/iopin.sym} -130 -300 0 1 {name=p4 lab=VDDA}
C {devices/iopin.sym} -130 300 0 1 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 1 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 1 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 1 {name=R1 W=0.35 L=52.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 950 -200 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -400 550 0 0 {name=MP5 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 750 0 1 {name=MN3 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 430 750 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 550 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 750 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 430 -200 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 750 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 750 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -720 450 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -720 850 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {devices/lab_wire.sym} 600 -150 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_wire.sym} 100 560 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 220 150 0 0 {name=l5 sig_type=std_logic lab=NR}
C {devices/lab_wire.sym} 250 650 0 0 {name=l6 sig_type=std_logic lab=SU}
C {devices/lab_wire.sym} -100 380 0 0 {name=l7 sig_type=std_logic lab=PDB}
T {beta multiplier, weak inversion so the current follows n*ut*ln(4)/r} -130 -370 0 0 0.2 0.2 {}
T {long l for
mirror accuracy} -30 -150 0 1 0.2 0.2 {}
T {diode, same as mp1} 230 -135 0 0 0.2 0.2 {}
T {unit nmos} -30 150 0 1 0.2 0.2 {}
T {four units,
sets the ln(4)} 230 130 0 0 0.2 0.2 {}
T {res_high_po
sets 1 ua} 300 215 0 1 0.2 0.2 {}
T {pmos mirror outputs} 680 -370 0 0 0.2 0.2 {}
T {1:1 copy for the vcm buffer} 1240 -90 0 0 0.2 0.2 {}
T {1:1 copy for the delay} 1240 -140 0 0 0.2 0.2 {}
T {turns the pmos
side off} 460 -120 0 0 0.2 0.2 {}
T {start-up: su stays high until the nmos side conducts} -440 400 0 0 0.2 0.2 {}
T {weak pull-up, gated by pd;
l 15, as the kit's bin at l 20
has a negative pclm at ss} -370 585 0 0 0.2 0.2 {}
T {two units outpull
mp5 once running} -130 790 0 1 0.2 0.2 {}
T {kick, pulls vbp low} 460 790 0 0 0.2 0.2 {}
T {power-down} -740 400 0 0 0.2 0.2 {}
T {pd inverter,
static only} -760 510 0 1 0.2 0.2 {}
T {half the pmos width,
static only} -760 710 0 1 0.2 0.2 {}
T {turns the nmos
side off} 180 790 0 0 0.2 0.2 {}
T {holds the
kick off} -390 790 0 0 0.2 0.2 {}
