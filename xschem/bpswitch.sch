v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHES} -60 -240 0 0 0.4 0.4 {}
T {DECODE} -60 300 0 0 0.4 0.4 {}
T {M1 to M6 at 1/0.15 pass 0 to 0.25 V with over 0.5 V of drive at ss and 1.1 V, and settle 1.2 pF in well under 1 us.} -60 180 0 0 0.2 0.2 {}
T {L = 0.5 keeps the leakage of nine cells under 1 nA at ff and 70 C.} -60 340 0 0 0.2 0.2 {}
T {series pull-ups at twice the width} 560 440 0 0 0.2 0.2 {}
T {series pull-ups at twice the width} 560 940 0 0 0.2 0.2 {}
N -160 -60 20 -60 {}
N 20 0 50 0 {}
N 210 0 280 0 {}
N 20 -60 20 -30 {}
N 20 -60 150 -60 {}
N 150 -60 280 -60 {}
N 280 -60 280 -30 {}
N 20 30 20 60 {}
N 20 60 150 60 {}
N 150 60 280 60 {}
N 280 30 280 60 {}
N -50 0 -20 0 {}
N 320 0 350 0 {}
N 150 60 150 120 {}
N 150 120 190 120 {}
N 620 0 650 0 {}
N 810 0 880 0 {}
N 620 -60 620 -30 {}
N 620 -60 750 -60 {}
N 750 -60 880 -60 {}
N 880 -60 880 -30 {}
N 620 30 620 60 {}
N 620 60 750 60 {}
N 750 60 880 60 {}
N 880 30 880 60 {}
N 550 0 580 0 {}
N 920 0 950 0 {}
N 750 60 750 120 {}
N 750 120 790 120 {}
N 280 -60 620 -60 {}
N 1220 0 1250 0 {}
N 1410 0 1480 0 {}
N 1220 -60 1220 -30 {}
N 1220 -60 1350 -60 {}
N 1350 -60 1480 -60 {}
N 1480 -60 1480 -30 {}
N 1220 30 1220 60 {}
N 1220 60 1350 60 {}
N 1350 60 1480 60 {}
N 1480 30 1480 60 {}
N 1150 0 1180 0 {}
N 1520 0 1550 0 {}
N 1350 60 1350 120 {}
N 1350 120 1390 120 {}
N 880 -60 1220 -60 {}
N 20 450 20 470 {}
N 20 630 20 650 {}
N 20 500 50 500 {}
N 20 600 50 600 {}
N -20 500 -20 550 {}
N -20 550 -20 600 {}
N 20 530 20 550 {}
N 20 550 20 570 {}
N -100 550 -20 550 {}
N 420 350 420 370 {}
N 420 630 420 650 {}
N 680 630 680 650 {}
N 420 400 450 400 {}
N 420 500 450 500 {}
N 420 600 450 600 {}
N 680 600 710 600 {}
N 420 430 420 450 {}
N 420 450 420 470 {}
N 420 530 420 550 {}
N 420 550 420 570 {}
N 420 550 680 550 {}
N 680 550 680 570 {}
N 350 400 380 400 {}
N 610 600 640 600 {}
N 360 500 380 500 {}
N 360 500 360 550 {}
N 360 550 360 600 {}
N 360 600 380 600 {}
N 20 550 200 550 {}
N 200 550 360 550 {}
N 860 450 860 470 {}
N 860 630 860 650 {}
N 860 500 890 500 {}
N 860 600 890 600 {}
N 820 500 820 550 {}
N 820 550 820 600 {}
N 860 530 860 550 {}
N 860 550 860 570 {}
N 680 550 760 550 {}
N 760 550 820 550 {}
N 860 550 940 550 {}
N 20 800 20 820 {}
N 20 980 20 1000 {}
N 20 850 50 850 {}
N 20 950 50 950 {}
N -20 850 -20 900 {}
N -20 900 -20 950 {}
N 20 880 20 900 {}
N 20 900 20 920 {}
N -100 900 -20 900 {}
N 20 900 100 900 {}
N 420 850 420 870 {}
N 420 1130 420 1150 {}
N 680 1130 680 1150 {}
N 420 900 450 900 {}
N 420 1000 450 1000 {}
N 420 1100 450 1100 {}
N 680 1100 710 1100 {}
N 420 930 420 950 {}
N 420 950 420 970 {}
N 420 1030 420 1050 {}
N 420 1050 420 1070 {}
N 420 1050 680 1050 {}
N 680 1050 680 1070 {}
N 350 900 380 900 {}
N 610 1100 640 1100 {}
N 360 1000 380 1000 {}
N 360 1000 360 1050 {}
N 360 1050 360 1100 {}
N 360 1100 380 1100 {}
N -100 1050 300 1050 {}
N 300 1050 360 1050 {}
N 860 950 860 970 {}
N 860 1130 860 1150 {}
N 860 1000 890 1000 {}
N 860 1100 890 1100 {}
N 820 1000 820 1050 {}
N 820 1050 820 1100 {}
N 860 1030 860 1050 {}
N 860 1050 860 1070 {}
N 680 1050 760 1050 {}
N 760 1050 820 1050 {}
N 860 1050 940 1050 {}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=bot}
C {iopin.sym} 190 120 0 0 {name=p2 lab=vin}
C {iopin.sym} 790 120 0 0 {name=p3 lab=vref}
C {ipin.sym} -100 900 0 0 {name=p4 lab=sample}
C {ipin.sym} -100 550 0 0 {name=p5 lab=bit}
C {iopin.sym} -160 -180 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 -150 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 2 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 2 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 2 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M11 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M12 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M16 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 50 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 210 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -50 0 0 0 {name=l10 lab=sample}
C {lab_pin.sym} 350 0 0 1 {name=l11 lab=sample_b}
C {lab_pin.sym} 650 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 810 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 550 0 0 0 {name=l14 lab=sel_ref}
C {lab_pin.sym} 950 0 0 1 {name=l15 lab=sel_ref_b}
C {lab_pin.sym} 1250 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1410 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1150 0 0 0 {name=l18 lab=sel_gnd}
C {lab_pin.sym} 1550 0 0 1 {name=l19 lab=sel_gnd_b}
C {lab_pin.sym} 1390 120 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 650 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 50 500 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 50 600 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 420 350 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 420 650 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 680 650 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 450 400 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 450 500 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 450 600 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 710 600 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 350 400 0 0 {name=l32 lab=sample}
C {lab_pin.sym} 610 600 0 0 {name=l33 lab=sample}
C {lab_wire.sym} 200 550 0 0 {name=l34 lab=bit_b}
C {lab_wire.sym} 420 450 0 0 {name=l35 lab=sel_ref_mid}
C {lab_pin.sym} 860 450 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 860 650 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 890 500 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 890 600 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 760 550 0 0 {name=l40 lab=sel_ref}
C {lab_pin.sym} 940 550 0 1 {name=l41 lab=sel_ref_b}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 50 850 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 50 950 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 100 900 0 1 {name=l46 lab=sample_b}
C {lab_pin.sym} 420 850 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 420 1150 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 680 1150 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 450 900 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 450 1000 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 450 1100 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 710 1100 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 350 900 0 0 {name=l54 lab=sample}
C {lab_pin.sym} 610 1100 0 0 {name=l55 lab=sample}
C {lab_pin.sym} -100 1050 0 0 {name=l56 lab=bit}
C {lab_wire.sym} 420 950 0 0 {name=l57 lab=sel_gnd_mid}
C {lab_pin.sym} 860 950 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 860 1150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 890 1000 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 890 1100 0 1 {name=l61 lab=vss}
C {lab_wire.sym} 760 1050 0 0 {name=l62 lab=sel_gnd}
C {lab_pin.sym} 940 1050 0 1 {name=l63 lab=sel_gnd_b}
