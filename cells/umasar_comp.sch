v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -120 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 420 -120 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} -1700 -660 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -1660 -140 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 1140 -300 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 1180 -60 0 0 {name=p6 lab=OUTN}
C {devices/opin.sym} 1880 -300 0 0 {name=p7 lab=RDY}
C {devices/iopin.sym} -1700 -600 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -1700 40 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} -1560 -200 0 0 {name=MPD1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1560 -80 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1360 -520 0 0 {name=MPG2 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -520 0 1 {name=MPG1 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1140 -110 0 1 {name=MNG1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -20 0 0 {name=MNG2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -980 -520 0 0 {name=MPE L=0.18 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -980 -20 0 0 {name=MNE L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -440 -520 0 1 {name=MRSN L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -360 -520 0 0 {name=MRXN L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -140 -520 0 1 {name=MLPN L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 -340 0 1 {name=MLNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -120 0 0 {name=MINP L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -230 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -520 0 0 {name=MRSP L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -520 0 1 {name=MRXP L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -520 0 0 {name=MLPP L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -340 0 0 {name=MLNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -120 0 1 {name=MINN L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -230 0 1 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -20 0 0 {name=MTAIL L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -540 0 0 {name=MPBP1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -420 0 0 {name=MNBP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -540 0 0 {name=MPBP2 L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -420 0 0 {name=MNBP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=MPBN1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -20 0 0 {name=MNBN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -160 0 0 {name=MPBN2 L=0.18 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -20 0 0 {name=MNBN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -540 0 0 {name=MPR1 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=MPR2 L=0.18 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -140 0 0 {name=MNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -20 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -540 0 0 {name=MPR3 L=0.18 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -20 0 0 {name=MNR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -540 0 0 {name=MPR4 L=0.18 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -20 0 0 {name=MNR4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1580 -200 -1580 -140 {}
N -1580 -140 -1580 -80 {}
N -1660 -140 -1580 -140 {}
N -1540 -170 -1540 -140 {}
N -1540 -140 -1540 -110 {}
N -1540 -230 -1540 -260 {}
N -1540 -200 -1450 -200 {}
N -1450 -200 -1450 -260 {}
N -1540 -260 -1450 -260 {}
N -1540 -50 -1540 40 {}
N -1540 -80 -1450 -80 {}
N -1450 -80 -1450 40 {}
N -1700 -600 -1340 -600 {}
N -1340 -600 -1250 -600 {}
N -1250 -600 -1160 -600 {}
N -1340 -550 -1340 -600 {}
N -1160 -550 -1160 -600 {}
N -1340 -520 -1250 -520 {}
N -1160 -520 -1250 -520 {}
N -1250 -520 -1250 -600 {}
N -1160 -110 -1230 -110 {}
N -1160 -20 -1070 -20 {}
N -1070 -20 -1070 40 {}
N -1540 -140 -1380 -140 {}
N -1380 -520 -1380 -140 {}
N -1380 -140 -1380 -20 {}
N -1380 -20 -1200 -20 {}
N -1700 -660 -1120 -660 {}
N -1120 -660 -1120 -520 {}
N -1120 -520 -1120 -110 {}
N -1340 -490 -1340 -460 {}
N -1340 -460 -1160 -460 {}
N -1160 -490 -1160 -460 {}
N -1160 -460 -1160 -140 {}
N -1160 -80 -1160 -50 {}
N -1160 10 -1160 40 {}
N -1700 40 -1540 40 {}
N -1540 40 -1450 40 {}
N -1450 40 -1160 40 {}
N -1160 40 -1070 40 {}
N -1070 40 -960 40 {}
N -960 40 -870 40 {}
N -1160 -460 -1000 -460 {}
N -1000 -520 -1000 -460 {}
N -1000 -460 -1000 -20 {}
N -960 -490 -960 -300 {}
N -960 -300 -960 -50 {}
N -960 -550 -960 -600 {}
N -960 -520 -870 -520 {}
N -870 -520 -870 -600 {}
N -960 -600 -870 -600 {}
N -960 10 -960 40 {}
N -960 -20 -870 -20 {}
N -870 -20 -870 40 {}
N -960 -300 -780 -300 {}
N -780 -660 -780 -300 {}
N -780 -300 -780 -20 {}
N -780 -660 -400 -660 {}
N -400 -660 400 -660 {}
N -550 -600 -460 -600 {}
N -460 -600 -340 -600 {}
N -340 -600 -250 -600 {}
N -250 -600 -160 -600 {}
N -160 -600 160 -600 {}
N 160 -600 250 -600 {}
N 250 -600 340 -600 {}
N 340 -600 460 -600 {}
N 460 -600 550 -600 {}
N -460 -550 -460 -600 {}
N -340 -550 -340 -600 {}
N -160 -550 -160 -600 {}
N 160 -550 160 -600 {}
N 340 -550 340 -600 {}
N 460 -550 460 -600 {}
N -460 -520 -550 -520 {}
N -550 -520 -550 -600 {}
N 460 -520 550 -520 {}
N 550 -520 550 -600 {}
N -340 -520 -250 -520 {}
N -160 -520 -250 -520 {}
N 160 -520 250 -520 {}
N 340 -520 250 -520 {}
N -250 -520 -250 -600 {}
N 250 -520 250 -600 {}
N -400 -660 -400 -520 {}
N 400 -660 400 -520 {}
N -420 -520 -400 -520 {}
N -400 -520 -380 -520 {}
N 380 -520 400 -520 {}
N 400 -520 420 -520 {}
N -160 -340 -230 -340 {}
N 160 -340 230 -340 {}
N -160 -120 -110 -120 {}
N 160 -120 110 -120 {}
N -120 -520 -120 -460 {}
N -120 -460 -120 -340 {}
N 120 -520 120 -420 {}
N 120 -420 120 -340 {}
N -160 -490 -160 -420 {}
N -160 -420 -160 -370 {}
N -340 -490 -340 -420 {}
N -340 -420 -160 -420 {}
N -160 -420 120 -420 {}
N 120 -420 620 -420 {}
N 620 -420 620 -90 {}
N 620 -90 720 -90 {}
N 160 -490 160 -460 {}
N 160 -460 160 -370 {}
N -120 -460 160 -460 {}
N 160 -460 340 -460 {}
N 340 -460 720 -460 {}
N 340 -490 340 -460 {}
N -160 -310 -160 -260 {}
N -160 -260 -160 -150 {}
N -460 -490 -460 -260 {}
N -460 -260 -300 -260 {}
N -300 -260 -160 -260 {}
N 160 -310 160 -260 {}
N 160 -260 160 -150 {}
N 460 -490 460 -260 {}
N 460 -260 300 -260 {}
N 300 -260 160 -260 {}
N -300 -200 -320 -200 {}
N 300 -200 320 -200 {}
N -420 -120 -200 -120 {}
N 420 -120 200 -120 {}
N -160 -90 -160 -50 {}
N -160 -50 0 -50 {}
N 0 -50 160 -50 {}
N 160 -50 160 -90 {}
N -780 -20 -40 -20 {}
N 0 10 0 40 {}
N 0 -20 90 -20 {}
N 90 -20 90 40 {}
N 0 40 90 40 {}
N 720 -540 720 -460 {}
N 720 -460 720 -420 {}
N 760 -510 760 -480 {}
N 760 -480 760 -450 {}
N 760 -570 760 -600 {}
N 760 -390 760 -360 {}
N 760 -540 850 -540 {}
N 850 -540 850 -600 {}
N 760 -420 850 -420 {}
N 850 -420 850 -360 {}
N 920 -540 920 -480 {}
N 920 -480 920 -420 {}
N 960 -510 960 -480 {}
N 960 -480 960 -450 {}
N 960 -570 960 -600 {}
N 960 -390 960 -360 {}
N 960 -540 1050 -540 {}
N 1050 -540 1050 -600 {}
N 960 -420 1050 -420 {}
N 1050 -420 1050 -360 {}
N 720 -160 720 -90 {}
N 720 -90 720 -20 {}
N 760 -130 760 -90 {}
N 760 -90 760 -50 {}
N 760 -190 760 -240 {}
N 760 10 760 40 {}
N 760 -160 850 -160 {}
N 850 -160 850 -240 {}
N 760 -20 850 -20 {}
N 850 -20 850 40 {}
N 920 -160 920 -90 {}
N 920 -90 920 -20 {}
N 960 -130 960 -90 {}
N 960 -90 960 -50 {}
N 960 -190 960 -240 {}
N 960 10 960 40 {}
N 960 -160 1050 -160 {}
N 1050 -160 1050 -240 {}
N 960 -20 1050 -20 {}
N 1050 -20 1050 40 {}
N 760 -480 920 -480 {}
N 760 -90 920 -90 {}
N 760 -360 850 -360 {}
N 850 -360 960 -360 {}
N 960 -360 1050 -360 {}
N 760 -240 850 -240 {}
N 850 -240 960 -240 {}
N 960 -240 1050 -240 {}
N 960 -480 1120 -480 {}
N 1160 -540 1120 -540 {}
N 1120 -540 1120 -480 {}
N 1120 -480 1120 -300 {}
N 1120 -300 1120 -140 {}
N 1120 -140 1380 -140 {}
N 1120 -300 1140 -300 {}
N 960 -90 1180 -90 {}
N 1180 -90 1340 -90 {}
N 1180 -90 1180 -60 {}
N 1380 -540 1340 -540 {}
N 1340 -540 1340 -90 {}
N 1340 -90 1340 -20 {}
N 1340 -20 1380 -20 {}
N 1200 -510 1200 -480 {}
N 1200 -480 1420 -480 {}
N 1420 -510 1420 -480 {}
N 1420 -480 1420 -300 {}
N 1420 -300 1420 -170 {}
N 1420 -110 1420 -50 {}
N 1420 10 1420 40 {}
N 1200 -570 1200 -600 {}
N 1420 -570 1420 -600 {}
N 1200 -540 1290 -540 {}
N 1290 -540 1290 -600 {}
N 1420 -540 1510 -540 {}
N 1510 -540 1510 -600 {}
N 1420 -140 1490 -140 {}
N 1420 -20 1510 -20 {}
N 1510 -20 1510 40 {}
N 1600 -540 1600 -300 {}
N 1600 -300 1600 -20 {}
N 1640 -510 1640 -300 {}
N 1640 -300 1640 -50 {}
N 1640 -570 1640 -600 {}
N 1640 10 1640 40 {}
N 1640 -540 1730 -540 {}
N 1730 -540 1730 -600 {}
N 1640 -20 1730 -20 {}
N 1730 -20 1730 40 {}
N 1780 -540 1780 -300 {}
N 1780 -300 1780 -20 {}
N 1820 -510 1820 -300 {}
N 1820 -300 1820 -50 {}
N 1820 -570 1820 -600 {}
N 1820 10 1820 40 {}
N 1820 -540 1910 -540 {}
N 1910 -540 1910 -600 {}
N 1820 -20 1910 -20 {}
N 1910 -20 1910 40 {}
N 1420 -300 1600 -300 {}
N 1640 -300 1780 -300 {}
N 1820 -300 1880 -300 {}
N 760 -600 850 -600 {}
N 850 -600 960 -600 {}
N 960 -600 1050 -600 {}
N 1050 -600 1200 -600 {}
N 1200 -600 1290 -600 {}
N 1290 -600 1420 -600 {}
N 1420 -600 1510 -600 {}
N 1510 -600 1640 -600 {}
N 1640 -600 1730 -600 {}
N 1730 -600 1820 -600 {}
N 1820 -600 1910 -600 {}
N 760 40 850 40 {}
N 850 40 960 40 {}
N 960 40 1050 40 {}
N 1050 40 1420 40 {}
N 1420 40 1510 40 {}
N 1510 40 1640 40 {}
N 1640 40 1730 40 {}
N 1730 40 1820 40 {}
N 1820 40 1910 40 {}
C {devices/lab_pin.sym} -1540 -260 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -1230 -110 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} -870 -600 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} -550 -600 0 0 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} -230 -340 0 0 {name=l5 lab=VSSA}
C {devices/lab_pin.sym} 230 -340 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} -110 -120 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 110 -120 0 0 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l9 lab=VSSA}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l10 lab=VSSA}
C {devices/lab_pin.sym} 90 40 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 1050 -360 0 1 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 1050 -240 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 1490 -140 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 1910 -600 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1910 40 0 1 {name=l16 lab=VSSA}
C {devices/lab_wire.sym} -1380 -140 0 0 {name=l17 lab=PDB}
C {devices/lab_wire.sym} -1160 -460 0 0 {name=l18 lab=CLKEB}
C {devices/lab_wire.sym} -1160 -50 0 0 {name=l19 lab=NG}
C {devices/lab_wire.sym} -780 -300 0 0 {name=l20 lab=CLKE}
C {devices/lab_wire.sym} 620 -420 0 0 {name=l21 lab=XN}
C {devices/lab_wire.sym} 340 -460 0 0 {name=l22 lab=XP}
C {devices/lab_wire.sym} -300 -260 0 0 {name=l23 lab=SN}
C {devices/lab_wire.sym} 300 -260 0 0 {name=l24 lab=SP}
C {devices/lab_wire.sym} -160 -50 0 0 {name=l25 lab=TAIL}
C {devices/lab_wire.sym} 760 -480 0 0 {name=l26 lab=YP}
C {devices/lab_wire.sym} 760 -90 0 0 {name=l27 lab=YN}
C {devices/lab_wire.sym} 1420 -50 0 0 {name=l28 lab=NR}
C {devices/lab_wire.sym} 1420 -300 0 0 {name=l29 lab=RDYN}
C {devices/lab_wire.sym} 1640 -300 0 0 {name=l30 lab=RDYI}
T {every pmos at 0.18 um, since at 0.15 um the idle pmos leak about 1 uA at ff_hot} -1700 -880 0 0 0.3 0.3 {}
T {mpd1, mnd1: pd inverter,
minimum, static only} -1700 -340 0 0 0.25 0.25 {}
T {mpg1, mpg2: nand of clkc and
pdb, 3 um for the reset edge} -1420 -760 0 0 0.25 0.25 {}
T {mpe: 2 x 3 um, drives the
precharge gates on reset} -1060 -760 0 0 0.25 0.25 {}
T {mng1, mng2: series pair,
2 um for the resolve edge} -1420 60 0 0 0.25 0.25 {}
T {mne: 3 um, turns
the tail on fast} -1060 60 0 0 0.25 0.25 {}
T {mrsn, mrsp: 4 um, recharge csn and
csp in time and clear memory
mrxn, mrxp: 3 um output precharge
for the reset time
mlpn, mlpp: 2 um latch pmos} -660 -800 0 0 0.25 0.25 {}
T {xn and xp must see equal loads:
1 fF on one side moves the
threshold by about 0.46 mV} 100 -800 0 0 0.25 0.25 {}
T {mlnn, mlnp: 2 um
latch nmos} -660 -390 0 0 0.25 0.25 {}
T {csn, csp: about 52 fF, set
the integration window
for noise} -700 -250 0 0 0.25 0.25 {}
T {minp, minn: 3 x 4 um, gm
for noise, 9 to 17 fF input} -700 -100 0 0 0.25 0.25 {}
T {mtail: 3 um, modest so the
pair keeps a high gm/id} -100 60 0 0 0.25 0.25 {}
T {mpbp1, mpbn1: small first
stage keeps the latch load low
mpbp2, mpbn2: 4 um, drive the
logic's buffer, wire and the nand
nmos at half the pmos width} 700 -800 0 0 0.25 0.25 {}
T {mpr1, mpr2: 1 um rdy nand
of the outputs
mnr1, mnr2: series pair, 1 um} 1140 -800 0 0 0.25 0.25 {}
T {mpr3: 2 um rdy buffer,
mnr3 at half
mpr4: 3 um, drives 20 fF
mnr4: 2 um, fast rdy
fall on reset} 1580 -800 0 0 0.25 0.25 {}
