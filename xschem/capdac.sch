v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One unit of 2 x 2 um (9.2 fF): kT/C of 45 uV and 0.22 % sigma on 2.37 pF, and top-plate leakage kept to the switch} 0 -200 0 0 0.3 0.3 {}
T {Every unit is its own instance, so each draws its own mismatch} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C8[127:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lC8t lab=top}
C {lab_pin.sym} 0 30 0 0 {name=lC8b lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C7[63:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=lC7t lab=top}
C {lab_pin.sym} 120 30 0 0 {name=lC7b lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C6[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lC6t lab=top}
C {lab_pin.sym} 240 30 0 0 {name=lC6b lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C5[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=lC5t lab=top}
C {lab_pin.sym} 360 30 0 0 {name=lC5b lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C4[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=lC4t lab=top}
C {lab_pin.sym} 480 30 0 0 {name=lC4b lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=lC3t lab=top}
C {lab_pin.sym} 600 30 0 0 {name=lC3b lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=lC2t lab=top}
C {lab_pin.sym} 720 30 0 0 {name=lC2b lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=lC1t lab=top}
C {lab_pin.sym} 840 30 0 0 {name=lC1b lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=lC0t lab=top}
C {lab_pin.sym} 960 30 0 0 {name=lC0b lab=bot0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cdummy[67:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=lCdummyt lab=vss}
C {lab_pin.sym} 0 230 0 0 {name=lCdummyb lab=vss}
T {Dummy ring: 68 units around the 16 x 16 array, tied to vss} 40 190 0 0 0.2 0.2 {}
T {Wire loads estimated until the array is drawn: 40 fF on top, 2 fF a unit on each bottom-plate line} 0 330 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cwtop m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 370 0 0 {name=lCwtopt lab=top}
C {lab_pin.sym} 0 430 0 0 {name=lCwtopb lab=vss}
C {capa.sym} 120 400 0 0 {name=Cwbot0 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 370 0 0 {name=lCwbot0t lab=bot0}
C {lab_pin.sym} 120 430 0 0 {name=lCwbot0b lab=vss}
C {capa.sym} 200 400 0 0 {name=Cwbot1 m=1 value=6f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 370 0 0 {name=lCwbot1t lab=bot1}
C {lab_pin.sym} 200 430 0 0 {name=lCwbot1b lab=vss}
C {capa.sym} 280 400 0 0 {name=Cwbot2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 280 370 0 0 {name=lCwbot2t lab=bot2}
C {lab_pin.sym} 280 430 0 0 {name=lCwbot2b lab=vss}
C {capa.sym} 360 400 0 0 {name=Cwbot3 m=1 value=12f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 370 0 0 {name=lCwbot3t lab=bot3}
C {lab_pin.sym} 360 430 0 0 {name=lCwbot3b lab=vss}
C {capa.sym} 440 400 0 0 {name=Cwbot4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 370 0 0 {name=lCwbot4t lab=bot4}
C {lab_pin.sym} 440 430 0 0 {name=lCwbot4b lab=vss}
C {capa.sym} 520 400 0 0 {name=Cwbot5 m=1 value=36f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 370 0 0 {name=lCwbot5t lab=bot5}
C {lab_pin.sym} 520 430 0 0 {name=lCwbot5b lab=vss}
C {capa.sym} 600 400 0 0 {name=Cwbot6 m=1 value=68f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 370 0 0 {name=lCwbot6t lab=bot6}
C {lab_pin.sym} 600 430 0 0 {name=lCwbot6b lab=vss}
C {capa.sym} 680 400 0 0 {name=Cwbot7 m=1 value=132f footprint=1206 device="wire load"}
C {lab_pin.sym} 680 370 0 0 {name=lCwbot7t lab=bot7}
C {lab_pin.sym} 680 430 0 0 {name=lCwbot7b lab=vss}
C {capa.sym} 760 400 0 0 {name=Cwbot8 m=1 value=260f footprint=1206 device="wire load"}
C {lab_pin.sym} 760 370 0 0 {name=lCwbot8t lab=bot8}
C {lab_pin.sym} 760 430 0 0 {name=lCwbot8b lab=vss}
C {iopin.sym} -300 0 0 0 {name=p0 lab=top}
C {iopin.sym} -300 30 0 0 {name=p1 lab=bot0}
C {iopin.sym} -300 60 0 0 {name=p2 lab=bot1}
C {iopin.sym} -300 90 0 0 {name=p3 lab=bot2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bot3}
C {iopin.sym} -300 150 0 0 {name=p5 lab=bot4}
C {iopin.sym} -300 180 0 0 {name=p6 lab=bot5}
C {iopin.sym} -300 210 0 0 {name=p7 lab=bot6}
C {iopin.sym} -300 240 0 0 {name=p8 lab=bot7}
C {iopin.sym} -300 270 0 0 {name=p9 lab=bot8}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vss}
