v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND TAIL} -60 520 0 0 0.4 0.4 {}
T {DRAIN PRECHARGE AND TRANSFER GATES} -60 100 0 0 0.4 0.4 {}
T {LATCH} 560 -120 0 0 0.4 0.4 {}
T {BUFFERS} 1760 -120 0 0 0.4 0.4 {}
T {SR LATCH} 1760 400 0 0 0.4 0.4 {}
T {WIRE LOADS} -60 1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=strobe}
C {opin.sym} -400 90 0 0 {name=p4 lab=out}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=t}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M2 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l5 lab=d2}
C {lab_pin.sym} 380 600 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 630 0 0 {name=l7 lab=t}
C {lab_pin.sym} 420 600 0 0 {name=l8 lab=vss}
T {pair: 60 um2 of lvt for 0.7 mV sigma each. At ss, 1.1 V, 0 C its 0.40 V of VGS leaves the tail 0.15 V.} -60 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mtail1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=lt1d lab=t}
C {lab_pin.sym} 180 800 0 0 {name=lt1g lab=vbn}
C {lab_pin.sym} 220 830 0 0 {name=lt1s lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=lt1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=Mtail2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=lt2d lab=t}
C {lab_pin.sym} 300 800 0 0 {name=lt2g lab=vbn}
C {lab_pin.sym} 340 830 0 0 {name=lt2s lab=vss}
C {lab_pin.sym} 340 800 0 0 {name=lt2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 800 0 0 {name=Mtail3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=lt3d lab=t}
C {lab_pin.sym} 420 800 0 0 {name=lt3g lab=vbn}
C {lab_pin.sym} 460 830 0 0 {name=lt3s lab=vss}
C {lab_pin.sym} 460 800 0 0 {name=lt3b lab=vss}
T {tail: three copies of the bias diode for 75 nA, separate instances so each draws its own mismatch and the power bench can read their currents} 140 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=strobe}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=strobe}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
T {drain precharge: the pair keeps its 75 nA between strobes, so its sources and drains never collapse onto the held top plate} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=strobe}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=strobe}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vss}
T {transfer gates: fully on while strobe is high, so their mismatch only moves some tens of aC of injected charge} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M9 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=x1}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M10 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=x2}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vdd}
T {p flip-flop: 25 um2. The pair's current is integrated on x1 and x2 before the latch regenerates, so 1 mV here moves the trip point by only 0.02 mV (0.06 mV for the n flip-flop). The area is kept for the x-node capacitance, which sets that integration time and so the noise bandwidth.} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=x1}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=s1}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
T {n flip-flop: 25 um2, for the same reason} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=strobe}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=strobe}
C {lab_pin.sym} 1420 30 0 0 {name=l51 lab=x2}
C {lab_pin.sym} 1420 0 0 0 {name=l52 lab=vdd}
T {precharge: small, restores x1 and x2 well within the 50 us reset} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 1820 30 0 0 {name=l55 lab=y1}
C {lab_pin.sym} 1820 0 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M14 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=y1}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=x1}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M15 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=y2}
C {lab_pin.sym} 2120 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M16 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l65 lab=y2}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=x2}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l68 lab=vss}
T {buffers: x1 and x2 see two equal inverter inputs whatever out holds. NAND gates on x1 and x2 load them unequally with their state, which moved the trip point by 1.35 mV towards the last decision.} 1760 260 0 0 0.2 0.2 {}
T {Long L and the slow PMOS put the trip point at 0.39 to 0.47 V, under the 0.53 V that the losing side dips to. A glitch on both would still leave the NOR latch in the winner's state.} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M17 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l70 lab=y2}
C {lab_pin.sym} 1820 530 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 1820 500 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 650 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l73 lab=p1}
C {lab_pin.sym} 1780 650 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 1820 680 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1820 650 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 850 0 0 {name=M19 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=l77 lab=out}
C {lab_pin.sym} 1780 850 0 0 {name=l78 lab=y2}
C {lab_pin.sym} 1820 880 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 850 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=M20 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 820 0 0 {name=l81 lab=out}
C {lab_pin.sym} 1980 850 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 2020 880 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 850 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 500 0 0 {name=M21 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2280 500 0 0 {name=l86 lab=y1}
C {lab_pin.sym} 2320 530 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 2320 500 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 650 0 0 {name=M22 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 620 0 0 {name=l89 lab=p2}
C {lab_pin.sym} 2280 650 0 0 {name=l90 lab=out}
C {lab_pin.sym} 2320 680 0 0 {name=l91 lab=outb}
C {lab_pin.sym} 2320 650 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 850 0 0 {name=M23 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 820 0 0 {name=l93 lab=outb}
C {lab_pin.sym} 2280 850 0 0 {name=l94 lab=y1}
C {lab_pin.sym} 2320 880 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2320 850 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 850 0 0 {name=M24 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 820 0 0 {name=l97 lab=outb}
C {lab_pin.sym} 2480 850 0 0 {name=l98 lab=out}
C {lab_pin.sym} 2520 880 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2520 850 0 0 {name=l100 lab=vss}
T {NOR latch: y1 high sets out, y2 high resets it, both low hold. Minimum W and long L draw little crossbar current, and each gate has microseconds to switch.} 1760 920 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 0 {name=l101 lab=d1}
C {lab_pin.sym} 0 1130 0 0 {name=l102 lab=vss}
C {capa.sym} 120 1100 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 1070 0 0 {name=l103 lab=d2}
C {lab_pin.sym} 120 1130 0 0 {name=l104 lab=vss}
C {capa.sym} 240 1100 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 1070 0 0 {name=l105 lab=x1}
C {lab_pin.sym} 240 1130 0 0 {name=l106 lab=vss}
C {capa.sym} 360 1100 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 1070 0 0 {name=l107 lab=x2}
C {lab_pin.sym} 360 1130 0 0 {name=l108 lab=vss}
C {capa.sym} 480 1100 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 1070 0 0 {name=l109 lab=s1}
C {lab_pin.sym} 480 1130 0 0 {name=l110 lab=vss}
C {capa.sym} 600 1100 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 1070 0 0 {name=l111 lab=s2}
C {lab_pin.sym} 600 1130 0 0 {name=l112 lab=vss}
C {capa.sym} 720 1100 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 1070 0 0 {name=l113 lab=t}
C {lab_pin.sym} 720 1130 0 0 {name=l114 lab=vss}
C {capa.sym} 840 1100 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1070 0 0 {name=l115 lab=strobe}
C {lab_pin.sym} 840 1130 0 0 {name=l116 lab=vss}
C {capa.sym} 960 1100 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 1070 0 0 {name=l117 lab=out}
C {lab_pin.sym} 960 1130 0 0 {name=l118 lab=vss}
T {Wire loads are estimates until the cell is drawn. The two halves get equal loads.} -60 1160 0 0 0.2 0.2 {}
