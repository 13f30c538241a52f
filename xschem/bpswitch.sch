v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate switch: sample selects vin, else bit selects vref or vss} 0 -300 0 0 0.3 0.3 {}
T {Switches: 1/0.15 passes 0 to 0.25 V with over 0.5 V of drive at ss, 1.1 V, and settles 1.2 pF in well under 1 us} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bot}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=bot}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=sample_b}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=bot}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=sel_ref}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=sel_ref_b}
C {lab_pin.sym} 320 90 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 320 120 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=bot}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=sel_gnd}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 150 0 0 {name=l21 lab=bot}
C {lab_pin.sym} 580 120 0 0 {name=l22 lab=sel_gnd_b}
C {lab_pin.sym} 620 90 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l24 lab=vdd}
T {Decode: L = 0.5 keeps the leakage of nine cells at ff, 70 C, under 1 nA} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 0 {name=l25 lab=sample_b}
C {lab_pin.sym} -20 350 0 0 {name=l26 lab=sample}
C {lab_pin.sym} 20 320 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 470 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 440 0 0 {name=l29 lab=sample_b}
C {lab_pin.sym} -20 470 0 0 {name=l30 lab=sample}
C {lab_pin.sym} 20 500 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 380 0 0 {name=l33 lab=bit_b}
C {lab_pin.sym} 280 350 0 0 {name=l34 lab=bit}
C {lab_pin.sym} 320 320 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 350 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 470 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 440 0 0 {name=l37 lab=bit_b}
C {lab_pin.sym} 280 470 0 0 {name=l38 lab=bit}
C {lab_pin.sym} 320 500 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 470 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=M11 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 380 0 0 {name=l41 lab=sel_ref_mid}
C {lab_pin.sym} 580 350 0 0 {name=l42 lab=sample}
C {lab_pin.sym} 620 320 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l44 lab=vdd}
T {series pull-up twice as wide} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 470 0 0 {name=M12 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 500 0 0 {name=l45 lab=sel_ref}
C {lab_pin.sym} 580 470 0 0 {name=l46 lab=bit_b}
C {lab_pin.sym} 620 440 0 0 {name=l47 lab=sel_ref_mid}
C {lab_pin.sym} 620 470 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 590 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 560 0 0 {name=l49 lab=sel_ref}
C {lab_pin.sym} 580 590 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 620 620 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 590 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 590 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 560 0 0 {name=l53 lab=sel_ref}
C {lab_pin.sym} 730 590 0 0 {name=l54 lab=bit_b}
C {lab_pin.sym} 770 620 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 770 590 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=M15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 380 0 0 {name=l57 lab=sel_gnd_mid}
C {lab_pin.sym} 980 350 0 0 {name=l58 lab=sample}
C {lab_pin.sym} 1020 320 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 350 0 0 {name=l60 lab=vdd}
T {series pull-up twice as wide} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 470 0 0 {name=M16 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 500 0 0 {name=l61 lab=sel_gnd}
C {lab_pin.sym} 980 470 0 0 {name=l62 lab=bit}
C {lab_pin.sym} 1020 440 0 0 {name=l63 lab=sel_gnd_mid}
C {lab_pin.sym} 1020 470 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 590 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l65 lab=sel_gnd}
C {lab_pin.sym} 980 590 0 0 {name=l66 lab=sample}
C {lab_pin.sym} 1020 620 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 590 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 590 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 560 0 0 {name=l69 lab=sel_gnd}
C {lab_pin.sym} 1130 590 0 0 {name=l70 lab=bit}
C {lab_pin.sym} 1170 620 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1170 590 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 380 0 0 {name=l73 lab=sel_ref_b}
C {lab_pin.sym} 1380 350 0 0 {name=l74 lab=sel_ref}
C {lab_pin.sym} 1420 320 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 350 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 470 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 440 0 0 {name=l77 lab=sel_ref_b}
C {lab_pin.sym} 1380 470 0 0 {name=l78 lab=sel_ref}
C {lab_pin.sym} 1420 500 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1420 470 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 350 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 380 0 0 {name=l81 lab=sel_gnd_b}
C {lab_pin.sym} 1680 350 0 0 {name=l82 lab=sel_gnd}
C {lab_pin.sym} 1720 320 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1720 350 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 470 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 440 0 0 {name=l85 lab=sel_gnd_b}
C {lab_pin.sym} 1680 470 0 0 {name=l86 lab=sel_gnd}
C {lab_pin.sym} 1720 500 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 470 0 0 {name=l88 lab=vss}
T {Wire loads estimated until the cell is drawn} 0 800 0 0 0.2 0.2 {}
C {capa.sym} 0 880 0 0 {name=Cw0 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 850 0 0 {name=l89 lab=bot}
C {lab_pin.sym} 0 910 0 0 {name=l90 lab=vss}
C {capa.sym} 120 880 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 850 0 0 {name=l91 lab=sample_b}
C {lab_pin.sym} 120 910 0 0 {name=l92 lab=vss}
C {capa.sym} 240 880 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 850 0 0 {name=l93 lab=sel_ref}
C {lab_pin.sym} 240 910 0 0 {name=l94 lab=vss}
C {capa.sym} 360 880 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 850 0 0 {name=l95 lab=sel_ref_b}
C {lab_pin.sym} 360 910 0 0 {name=l96 lab=vss}
C {capa.sym} 480 880 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 850 0 0 {name=l97 lab=sel_gnd}
C {lab_pin.sym} 480 910 0 0 {name=l98 lab=vss}
C {capa.sym} 600 880 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 850 0 0 {name=l99 lab=sel_gnd_b}
C {lab_pin.sym} 600 910 0 0 {name=l100 lab=vss}
C {iopin.sym} -300 0 0 0 {name=p101 lab=bot}
C {iopin.sym} -300 30 0 0 {name=p102 lab=vin}
C {iopin.sym} -300 60 0 0 {name=p103 lab=vref}
C {ipin.sym} -300 90 0 0 {name=p104 lab=sample}
C {ipin.sym} -300 120 0 0 {name=p105 lab=bit}
C {iopin.sym} -300 150 0 0 {name=p106 lab=vdd}
C {iopin.sym} -300 180 0 0 {name=p107 lab=vss}
