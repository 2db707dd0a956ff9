v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors} 260 -560 0 0 0.25 0.25 {}
T {every resistor is a string of one 1.41/17.37 um unit, so that head and body track} 420 100 0 0 0.25 0.25 {}
T {80/20 for 0.1 percent per pair,
L at the model's 20 um limit} 430 -405 0 0 0.2 0.2 {}
T {unit emitter, 2.5 uA at 27 C} 320 -112 0 0 0.2 0.2 {}
T {49 units, R3/R1 = 9.8
cancels the VBE slope} 575 20 0 0 0.2 0.2 {}
T {matched to M1} 1030 -405 0 0 0.2 0.2 {}
T {5 units, dVBE of 53.8 mV
gives 2.5 uA} 975 -115 0 0 0.2 0.2 {}
T {eight units, each
its own mismatch draw} 982 60 0 0 0.2 0.2 {}
T {R3b, matched to R3a} 1295 -100 0 0 0.2 0.2 {}
T {0.75 percent narrower than M1
to centre Vref at 0.800 V} 1630 -405 0 0 0.2 0.2 {}
T {32 units, 0.800 V
from 5.8 uA} 1675 -50 0 0 0.2 0.2 {}
T {ring dummies of the
3x3 pnp centroid} 1982 60 0 0 0.2 0.2 {}
T {end dummies of the
resistor rows} 2215 60 0 0 0.2 0.2 {}
N 40 -500 300 -500 {lab=VDD}
N 300 -500 900 -500 {lab=VDD}
N 900 -500 1500 -500 {lab=VDD}
N 300 -500 300 -410 {lab=VDD}
N 900 -500 900 -410 {lab=VDD}
N 1500 -500 1500 -410 {lab=VDD}
N 260 -450 860 -450 {lab=PGATE}
N 860 -450 1460 -450 {lab=PGATE}
N 260 -450 260 -380 {lab=PGATE}
N 860 -450 860 -380 {lab=PGATE}
N 1460 -450 1460 -380 {lab=PGATE}
N 300 -350 300 -280 {lab=VA}
N 300 -280 300 -180 {lab=VA}
N 300 -120 300 -100 {lab=VSS}
N 260 -150 260 -100 {lab=VSS}
N 260 -100 300 -100 {lab=VSS}
N 300 -100 300 250 {lab=VSS}
N 900 -350 900 -280 {lab=VB}
N 960 -10 960 -40 {lab=VE}
N 960 50 960 70 {lab=VSS}
N 920 20 920 70 {lab=VSS}
N 920 70 960 70 {lab=VSS}
N 960 70 960 250 {lab=VSS}
N 1500 -350 1500 -280 {lab=VOUT}
N 1960 -10 1960 -40 {lab=VSS}
N 1960 -40 1890 -40 {lab=VSS}
N 1890 -40 1890 90 {lab=VSS}
N 1890 90 1920 90 {lab=VSS}
N 1920 90 1960 90 {lab=VSS}
N 1920 20 1920 90 {lab=VSS}
N 1960 50 1960 90 {lab=VSS}
N 1960 90 1960 250 {lab=VSS}
N 2200 -10 2200 -40 {lab=VSS}
N 2200 -40 2140 -40 {lab=VSS}
N 2140 -40 2140 90 {lab=VSS}
N 2140 90 2180 90 {lab=VSS}
N 2180 90 2200 90 {lab=VSS}
N 2180 20 2180 90 {lab=VSS}
N 2200 50 2200 90 {lab=VSS}
N 2200 90 2200 250 {lab=VSS}
N 40 250 300 250 {lab=VSS}
N 300 250 960 250 {lab=VSS}
N 960 250 1960 250 {lab=VSS}
N 1960 250 2200 250 {lab=VSS}
N 40 -450 260 -450 {lab=PGATE}
N 300 -280 640 -280 {lab=VA}
N 900 -280 1240 -280 {lab=VB}
N 1500 -280 1800 -280 {lab=VOUT}
N 960 -40 1080 -40 {lab=VE}
C {devices/iopin.sym} 40 -500 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 250 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 -450 0 0 {name=p3 lab=PGATE sim_pinnumber=3}
C {devices/opin.sym} 640 -280 0 0 {name=p4 lab=VA sim_pinnumber=4}
C {devices/opin.sym} 1240 -280 0 0 {name=p5 lab=VB sim_pinnumber=5}
C {devices/opin.sym} 1800 -280 0 0 {name=p6 lab=VOUT sim_pinnumber=6}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -380 0 0 {name=M1
W=80
L=20
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -380 0 0 {name=M2
W=80
L=20
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -380 0 0 {name=M3
W=79.4
L=20
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 280 -150 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -20 0 0 {name=R3A[1:49]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l3 sig_type=std_logic lab=VA,R3A_[1:48]}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 10 0 0 {name=l5 sig_type=std_logic lab=R3A_[1:48],VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -150 0 0 {name=R1[1:5]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l7 sig_type=std_logic lab=VB,R1_[1:4]}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l9 sig_type=std_logic lab=R1_[1:4],VE}
C {devices/lab_wire.sym} 1040 -40 0 0 {name=l10 sig_type=std_logic lab=VE}
C {sky130_fd_pr/pnp_05v5.sym} 940 20 0 0 {name=Q2[0:7]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 -130 0 0 {name=R3B[1:49]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l12 sig_type=std_logic lab=VB,R3B_[1:48]}
C {devices/lab_pin.sym} 1260 -130 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l14 sig_type=std_logic lab=R3B_[1:48],VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -100 0 0 {name=R2[1:32]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l16 sig_type=std_logic lab=VOUT,R2_[1:31]}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l18 sig_type=std_logic lab=R2_[1:31],VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1940 20 0 0 {name=QD[0:15]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 20 0 0 {name=RD[1:2]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
