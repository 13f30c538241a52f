v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top-plate switch: lvt transmission gate between top and vcm, on while track is high} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=track}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {minimum lvt device: least charge injection and junction leakage on top, 0.55 V of drive at ss} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 180 0 0 {name=l5 lab=top}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=track_b}
C {lab_pin.sym} 20 120 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=vdd}
T {matched to M1 so that their channel charges partly cancel} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=track_b}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=track}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {local inverter, long L for low leakage} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l13 lab=track_b}
C {lab_pin.sym} 480 150 0 0 {name=l14 lab=track}
C {lab_pin.sym} 520 180 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 150 0 0 {name=l16 lab=vss}
T {Wire loads estimated until the cell is drawn} 0 300 0 0 0.2 0.2 {}
C {capa.sym} 0 380 0 0 {name=Cwtop m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 350 0 0 {name=l17 lab=top}
C {lab_pin.sym} 0 410 0 0 {name=l18 lab=vss}
C {capa.sym} 120 380 0 0 {name=Cwtrack m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 350 0 0 {name=l19 lab=track_b}
C {lab_pin.sym} 120 410 0 0 {name=l20 lab=vss}
C {iopin.sym} -300 0 0 0 {name=p21 lab=top}
C {iopin.sym} -300 30 0 0 {name=p22 lab=vcm}
C {ipin.sym} -300 60 0 0 {name=p23 lab=track}
C {iopin.sym} -300 90 0 0 {name=p24 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p25 lab=vss}
