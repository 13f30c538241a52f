v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LATCH} -440 -180 0 0 0.4 0.4 {}
T {precharge: small, restores x1 and x2 well within the 50 us reset} -440 -130 0 0 0.2 0.2 {}
T {p flip-flop: 25 um2. The pair's current is integrated on x1 and x2 before the latch regenerates,
so 1 mV here moves the trip point by only 0.02 mV (0.06 mV for the n flip-flop). The area is kept
for the x-node capacitance, which sets that integration time and so the noise bandwidth.} -440 -100 0 0 0.2 0.2 {}
T {n flip-flop: 25 um2, for the same reason} -440 50 0 0 0.2 0.2 {}
T {DRAIN PRECHARGE AND TRANSFER GATES} -440 110 0 0 0.4 0.4 {}
T {transfer gates: fully on while strobe is high, so their mismatch only moves some tens of aC
of injected charge} -440 160 0 0 0.2 0.2 {}
T {drain precharge: the pair keeps its 75 nA between strobes, so its sources and drains never
collapse onto the held top plate} -440 230 0 0 0.2 0.2 {}
T {INPUT PAIR AND TAIL} -440 310 0 0 0.4 0.4 {}
T {pair: 48 um2 of lvt, about 0.8 mV sigma each. L = 4 keeps its gate, most of the top plate's parasitic, inside the 250 fF budget. At ss, 1.1 V, 0 C the tail keeps 0.15 V.} -440 360 0 0 0.2 0.2 {}
T {nf=4: each device is drawn as four 3 um fingers, ordered A A B B B B A A in one row, so its drain is two
inner strips of 1.74 um2 in all, as the kit's nf=4 areas give. nf=1 would give each drain 3.48 um2.} -440 410 0 0 0.2 0.2 {}
T {tail: three copies of the bias diode for 75 nA, separate instances so each draws its own
mismatch and the power bench can read their currents} -440 490 0 0 0.2 0.2 {}
T {BUFFERS} 1160 -200 0 0 0.4 0.4 {}
T {SR LATCH} 1380 -200 0 0 0.4 0.4 {}
T {buffers: x1 and x2 see two equal inverter inputs whatever out holds. NAND gates on x1 and x2 load them unequally
with their state, which moved the trip point by 1.35 mV towards the last decision.} 1160 620 0 0 0.2 0.2 {}
T {Long L and the slow PMOS put the trip point at 0.39 to 0.47 V, under the 0.53 V that the losing side dips to.
A glitch on both would still leave the NOR latch in the winner's state.} 1160 670 0 0 0.2 0.2 {}
T {NOR latch: y1 high sets out, y2 high resets it, both low hold. Minimum W and long L draw little crossbar
current, and each gate has microseconds to switch.} 1160 720 0 0 0.2 0.2 {}
N 240 -110 240 -130 {}
N 240 -80 270 -80 {}
N 200 -80 170 -80 {}
N 240 -50 400 -50 {}
N 400 -110 400 -130 {}
N 400 -80 370 -80 {}
N 400 -50 400 -20 {}
N 400 -20 400 30 {}
N 400 60 370 60 {}
N 440 -80 440 10 {}
N 440 10 440 60 {}
N 400 -20 500 -20 {}
N 500 -20 760 -20 {}
N 440 10 700 10 {}
N 700 10 800 10 {}
N 800 -110 800 -130 {}
N 800 -80 830 -80 {}
N 960 -110 960 -130 {}
N 960 -80 930 -80 {}
N 1000 -80 1030 -80 {}
N 960 -50 800 -50 {}
N 800 -50 800 -10 {}
N 800 -10 800 10 {}
N 800 10 800 30 {}
N 800 60 830 60 {}
N 760 -80 760 -35 {}
N 760 -35 760 -20 {}
N 760 -20 760 60 {}
N 400 90 400 120 {}
N 400 120 400 150 {}
N 400 180 430 180 {}
N 360 180 330 180 {}
N 800 90 800 120 {}
N 800 120 800 150 {}
N 800 180 770 180 {}
N 840 180 870 180 {}
N 240 220 240 200 {}
N 240 250 270 250 {}
N 200 250 170 250 {}
N 240 280 240 300 {}
N 240 300 320 300 {}
N 320 300 400 300 {}
N 400 210 400 300 {}
N 400 300 400 330 {}
N 960 220 960 200 {}
N 960 250 930 250 {}
N 1000 250 1030 250 {}
N 960 280 960 300 {}
N 960 300 880 300 {}
N 880 300 800 300 {}
N 800 210 800 300 {}
N 800 300 800 330 {}
N 280 360 360 360 {}
N 400 360 430 360 {}
N 840 360 920 360 {}
N 800 360 770 360 {}
N 400 390 400 440 {}
N 800 390 800 440 {}
N 400 440 460 440 {}
N 460 440 530 440 {}
N 530 440 600 440 {}
N 600 440 740 440 {}
N 740 440 800 440 {}
N 460 470 460 440 {}
N 600 470 600 440 {}
N 740 470 740 440 {}
N 460 500 490 500 {}
N 600 500 630 500 {}
N 740 500 770 500 {}
N 460 530 460 550 {}
N 600 530 600 550 {}
N 740 530 740 550 {}
N 420 500 420 580 {}
N 560 500 560 580 {}
N 700 500 700 580 {}
N 340 580 420 580 {}
N 420 580 560 580 {}
N 560 580 700 580 {}
N 760 -35 1000 -35 {}
N 1000 -35 1200 -35 {}
N 800 -10 1160 -10 {}
N 1160 -10 1160 100 {}
N 1160 100 1160 260 {}
N 1160 260 1200 260 {}
N 1200 -80 1200 -35 {}
N 1200 -35 1200 40 {}
N 1240 -110 1240 -130 {}
N 1240 -80 1270 -80 {}
N 1240 70 1240 90 {}
N 1240 40 1270 40 {}
N 1240 -50 1240 -20 {}
N 1240 -20 1240 10 {}
N 1200 200 1200 260 {}
N 1200 260 1200 320 {}
N 1240 170 1240 150 {}
N 1240 200 1270 200 {}
N 1240 350 1240 370 {}
N 1240 320 1270 320 {}
N 1240 230 1240 260 {}
N 1240 260 1240 290 {}
N 1240 -20 1300 -20 {}
N 1300 -20 1360 -20 {}
N 1360 -80 1360 -20 {}
N 1360 -20 1360 140 {}
N 1360 -80 1400 -80 {}
N 1360 140 1400 140 {}
N 1440 -110 1440 -130 {}
N 1440 -80 1470 -80 {}
N 1440 -50 1440 -30 {}
N 1440 -30 1440 -10 {}
N 1440 20 1420 20 {}
N 1440 140 1470 140 {}
N 1440 170 1440 190 {}
N 1600 140 1570 140 {}
N 1600 170 1600 190 {}
N 1440 50 1440 80 {}
N 1440 80 1440 110 {}
N 1440 80 1520 80 {}
N 1520 80 1600 80 {}
N 1600 80 1600 110 {}
N 1600 80 1720 80 {}
N 1720 80 1720 400 {}
N 1720 400 1720 520 {}
N 1480 20 1680 20 {}
N 1640 140 1680 140 {}
N 1680 -40 1680 20 {}
N 1680 20 1680 140 {}
N 1680 140 1680 460 {}
N 1680 -40 1780 -40 {}
N 1240 260 1300 260 {}
N 1300 260 1360 260 {}
N 1360 260 1360 300 {}
N 1360 300 1360 520 {}
N 1360 300 1400 300 {}
N 1360 520 1400 520 {}
N 1440 270 1440 250 {}
N 1440 300 1470 300 {}
N 1440 330 1440 350 {}
N 1440 350 1440 370 {}
N 1440 400 1420 400 {}
N 1440 520 1470 520 {}
N 1440 550 1440 570 {}
N 1600 520 1570 520 {}
N 1600 550 1600 570 {}
N 1440 430 1440 460 {}
N 1440 460 1440 490 {}
N 1440 460 1520 460 {}
N 1520 460 1600 460 {}
N 1600 460 1600 490 {}
N 1600 460 1680 460 {}
N 1480 400 1720 400 {}
N 1640 520 1720 520 {}
C {ipin.sym} 280 360 0 0 {name=p1 lab=inp}
C {ipin.sym} 920 360 0 1 {name=p2 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=strobe}
C {opin.sym} 1780 -40 0 0 {name=p4 lab=out}
C {ipin.sym} 340 580 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -250 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -80 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 270 -80 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 170 -80 0 0 {name=l3 lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} 420 -80 0 1 {name=M9 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 370 -80 0 0 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 1 {name=M7 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 60 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 500 -20 0 0 {name=l7 lab=x1}
C {lab_wire.sym} 700 10 0 0 {name=l8 lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 780 -80 0 0 {name=M10 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 830 -80 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 -80 0 1 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 930 -80 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1030 -80 0 1 {name=l13 lab=strobe}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=M8 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 60 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 180 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 330 180 0 0 {name=l16 lab=strobe}
C {lab_wire.sym} 400 120 0 1 {name=l17 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 820 180 0 1 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 180 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 870 180 0 1 {name=l19 lab=strobe}
C {lab_wire.sym} 800 120 0 0 {name=l20 lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 220 250 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 270 250 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 170 250 0 0 {name=l23 lab=strobe}
C {lab_wire.sym} 320 300 0 0 {name=l24 lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 980 250 0 1 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 930 250 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1030 250 0 1 {name=l27 lab=strobe}
C {lab_wire.sym} 880 300 0 0 {name=l28 lab=d2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 360 0 0 {name=M1 L=4 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 360 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 360 0 1 {name=M2 L=4 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 360 0 0 {name=l30 lab=vss}
C {lab_wire.sym} 530 440 0 0 {name=l31 lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=Mtail1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 500 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 460 550 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 500 0 0 {name=Mtail2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 630 500 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 600 550 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=Mtail3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 500 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 740 550 0 1 {name=l37 lab=vss}
C {lab_wire.sym} 1000 -35 0 0 {name=l38 lab=x1}
C {lab_wire.sym} 1160 100 0 1 {name=l39 lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -80 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -130 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1270 -80 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 40 0 0 {name=M14 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 90 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1270 40 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 200 0 0 {name=M15 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 150 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1270 200 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 320 0 0 {name=M16 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1270 320 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 1300 -20 0 0 {name=l48 lab=y1}
C {lab_wire.sym} 1300 260 0 0 {name=l49 lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -80 0 0 {name=M21 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -130 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1470 -80 0 1 {name=l51 lab=vdd}
C {lab_wire.sym} 1440 -30 0 1 {name=l52 lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 1460 20 0 1 {name=M22 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 140 0 0 {name=M23 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 140 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1440 190 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 140 0 1 {name=M24 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 140 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1600 190 0 0 {name=l57 lab=vss}
C {lab_wire.sym} 1520 80 0 0 {name=l58 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 1420 300 0 0 {name=M17 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 250 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1470 300 0 1 {name=l60 lab=vdd}
C {lab_wire.sym} 1440 350 0 1 {name=l61 lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 1460 400 0 1 {name=M18 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 520 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 520 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1440 570 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 520 0 1 {name=M20 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 520 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1600 570 0 0 {name=l66 lab=vss}
C {lab_wire.sym} 1520 460 0 0 {name=l67 lab=out}
