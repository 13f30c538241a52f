v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} 60 -330 0 0 0.4 0.4 {}
T {START-UP} 500 -330 0 0 0.4 0.4 {}
T {WIRE LOADS} 500 120 0 0 0.4 0.4 {}
C {opin.sym} -200 -300 0 0 {name=p1 lab=vbn}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=vp}
C {lab_pin.sym} 120 -170 0 0 {name=l3 lab=vp}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {mirror diode: lvt, since pfet_01v8 needs about 0.9 V VSG at ss, 0 C} 140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=vp}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
T {1:1 mirror, L=4 for output resistance} 340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2[7:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 120 30 0 0 {name=l11 lab=vr}
C {lab_pin.sym} 120 0 0 0 {name=l12 lab=vss}
T {K = 8 copies of M1, ln 8 sets the drop on R} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {output diode, same W/L as each comparator tail device} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 150 0 0 {name=R1[23:0] L=114 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 120 0 0 {name=l17 lab=vr,rs[22:0]}
C {lab_pin.sym} 100 180 0 0 {name=l18 lab=rs[22:0],vss}
C {lab_pin.sym} 80 150 0 0 {name=l19 lab=vss}
T {2.7 MOhm in 24 strips for 26 nA in M1 at tt. res_high_po keeps its tc in ngspice, res_xhigh_po does not} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 520 -170 0 0 {name=l22 lab=start}
C {lab_pin.sym} 520 -200 0 0 {name=l23 lab=vdd}
T {sense: mirrors the core current into start, then sits at VSD = 0} 540 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=start}
C {lab_pin.sym} 720 -170 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 720 -200 0 0 {name=l27 lab=vdd}
T {kick: standard vt, so it leaks little with VSG = 0} 740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l28 lab=start}
C {lab_pin.sym} 500 30 0 0 {name=l29 lab=vss}
T {about 200 fF, far above the coupling of M5 and M6, so start stays low while vdd ramps} 530 0 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=Cw1 value=10f m=1}
C {lab_pin.sym} 500 170 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 500 230 0 0 {name=l31 lab=vss}
C {capa.sym} 600 200 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 600 170 0 0 {name=l32 lab=vp}
C {lab_pin.sym} 600 230 0 0 {name=l33 lab=vss}
C {capa.sym} 700 200 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 700 170 0 0 {name=l34 lab=vr}
C {lab_pin.sym} 700 230 0 0 {name=l35 lab=vss}
C {capa.sym} 800 200 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l36 lab=start}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=vss}
T {wire-load estimates until the cell is drawn} 500 260 0 0 0.2 0.2 {}
