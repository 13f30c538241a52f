v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP-PLATE SWITCH} -60 -240 0 0 0.4 0.4 {}
T {M1 carries the settling at ss, 1.1 V, 0 C with 0.55 V of drive. At 0.42 um it left up to 0.14 mV of a 0.22 V step} 380 -40 0 0 0.2 0.2 {}
T {after track under mismatch, once M2 was lengthened. At 0.84 um the worst of 12 draws is 12 uV.} 380 -20 0 0 0.2 0.2 {}
T {M2 sets the droop at ff, 1.1 V, 70 C. At L = 0.35 its threshold rolls off and it leaked 25 times more, with a} 380 10 0 0 0.2 0.2 {}
T {3-sigma draw near 0.8 LSB. At L = 1 it conducts too little, and the settling error at ss rose to 43 uV.} 380 30 0 0 0.2 0.2 {}
T {The local inverter has L = 1 for low leakage.} 100 380 0 0 0.2 0.2 {}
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
N -160 -60 20 -60 {}
N 150 60 150 120 {}
N 150 120 190 120 {}
N -160 0 -80 0 {}
N -80 0 -20 0 {}
N 20 170 20 190 {}
N 20 350 20 370 {}
N 20 220 50 220 {}
N 20 320 50 320 {}
N -20 220 -20 270 {}
N -20 270 -20 320 {}
N 20 250 20 270 {}
N 20 270 20 290 {}
N -80 0 -80 270 {}
N -80 270 -20 270 {}
N 20 270 200 270 {}
N 200 270 320 270 {}
N 320 0 320 270 {}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=top}
C {iopin.sym} 190 120 0 0 {name=p2 lab=vcm}
C {ipin.sym} -160 0 0 0 {name=p3 lab=track}
C {iopin.sym} -160 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 -150 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 50 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 50 220 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 50 320 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 200 270 0 0 {name=l12 lab=track_b}
