v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CORE} -260 -360 0 0 0.4 0.4 {}
T {START-UP} 700 -360 0 0 0.4 0.4 {}
T {mirror diode: lvt, since pfet_01v8 needs about 0.9 V VSG at ss, 0 C} -260 -210 0 0 0.2 0.2 {}
T {1:1 mirror, L=4 for output resistance} 450 -250 0 0 0.2 0.2 {}
T {nf=2: M3 and M4 are two 0.5 um fingers each,
ordered M4 M3 M3 M4 in one row, so M3's drain
is the middle strip and M4's the two outer ones.
M4 takes the kit's source areas as its drain areas.} 220 -350 0 0 0.2 0.2 {}
T {K = 8 copies of M1, ln 8 sets the drop on R} -260 -10 0 0 0.2 0.2 {}
T {output diode, same W/L as each comparator tail device} 450 -40 0 0 0.2 0.2 {}
T {2.7 MOhm in 24 strips for 26 nA in M1 at tt.
res_high_po keeps its tc in ngspice, res_xhigh_po does not} -260 180 0 0 0.2 0.2 {}
T {sense: mirrors the core current into start, then sits at VSD = 0} 700 -320 0 0 0.2 0.2 {}
T {kick: standard vt, so it leaks little with VSG = 0} 700 -295 0 0 0.2 0.2 {}
T {about 200 fF, far above the coupling of M5 and M6, so start stays low while vdd ramps} 900 -10 0 0 0.2 0.2 {}
N 140 -260 200 -260 {}
N 200 -260 400 -260 {}
N 400 -260 780 -260 {}
N 780 -260 980 -260 {}
N 200 -230 200 -260 {}
N 400 -230 400 -260 {}
N 780 -230 780 -260 {}
N 980 -230 980 -260 {}
N 200 -200 170 -200 {}
N 400 -200 430 -200 {}
N 240 -200 280 -200 {}
N 280 -200 360 -200 {}
N 280 -200 280 -140 {}
N 280 -140 200 -140 {}
N 280 -140 720 -140 {}
N 720 -140 720 -200 {}
N 720 -200 740 -200 {}
N 200 -170 200 -140 {}
N 200 -140 200 -100 {}
N 200 -100 200 -30 {}
N 200 0 170 0 {}
N 400 0 430 0 {}
N 400 30 400 50 {}
N 240 0 320 0 {}
N 320 0 360 0 {}
N 320 0 320 -60 {}
N 320 -60 400 -60 {}
N 400 -170 400 -90 {}
N 400 -90 400 -60 {}
N 400 -60 400 -30 {}
N 980 -170 980 -90 {}
N 980 -90 600 -90 {}
N 600 -90 400 -90 {}
N 980 -90 1080 -90 {}
N 200 30 200 60 {}
N 200 60 200 90 {}
N 180 120 160 120 {}
N 200 150 200 170 {}
N 200 230 200 210 {}
N 200 290 200 310 {}
N 180 260 160 260 {}
N 780 -200 810 -200 {}
N 780 -170 780 -120 {}
N 780 -120 780 -30 {}
N 780 -120 860 -120 {}
N 860 -120 920 -120 {}
N 920 -120 920 -200 {}
N 920 -200 940 -200 {}
N 780 30 780 50 {}
N 980 -200 1010 -200 {}
C {opin.sym} 1080 -90 0 0 {name=p1 lab=vbn}
C {iopin.sym} 140 -260 0 1 {name=p2 lab=vdd}
C {iopin.sym} -240 -300 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -200 0 1 {name=M4 L=4 W=1 nf=2 mult=1 ad="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+2)/2) * (W/nf + 0.29)'" as="'int((nf+1)/2) * W/nf * 0.29'" ps="'2*int((nf+1)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -200 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -200 0 0 {name=M3 L=4 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 430 -200 0 1 {name=l2 lab=vdd}
C {lab_wire.sym} 200 -100 0 1 {name=l3 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 1 {name=M2[7:0] L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 400 50 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 600 -90 0 0 {name=l7 lab=vbn}
C {lab_wire.sym} 200 60 0 1 {name=l8 lab=vr}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 120 0 0 {name=R1[23] L=114 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 120 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 200 170 0 1 {name=l10 lab=rs[22]}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 260 0 0 {name=R1[22:0] L=114 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 210 0 1 {name=l11 lab=rs[22:0]}
C {lab_pin.sym} 200 310 0 1 {name=l12 lab=rs[21:0],vss}
C {lab_pin.sym} 160 260 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -200 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 810 -200 0 1 {name=l14 lab=vdd}
C {lab_wire.sym} 860 -120 0 0 {name=l15 lab=start}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 50 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 -200 0 1 {name=l17 lab=vdd}
