v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors} 260 -560 0 0 0.25 0.25 {}
T {every resistor is a string of one 1.41/17.37 um unit, so that head and body track} 420 100 0 0 0.25 0.25 {}
T {eight 10/20 fingers, 80/20 for 0.1 percent
per pair, L at the model's 20 um limit} 430 -405 0 0 0.2 0.2 {}
T {unit emitter, 1.6 uA at 27 C} 320 -112 0 0 0.2 0.2 {}
T {49 units, the CTAT
share of the sum} 575 20 0 0 0.2 0.2 {}
T {matched to M1} 1030 -405 0 0 0.2 0.2 {}
T {8 units, dVBE of 53.8 mV gives 1.6 uA;
the correction adds the rest of the PTAT} 975 -115 0 0 0.2 0.2 {}
T {eight units, each
its own mismatch draw} 982 60 0 0 0.2 0.2 {}
T {R3b, matched to R3a} 1295 -100 0 0 0.2 0.2 {}
T {eight 9.935 um fingers, 0.65 percent
narrower than M1
to centre Vref at 0.800 V} 1630 -405 0 0 0.2 0.2 {}
T {35 units, 0.800 V
from 5.4 uA} 1675 -50 0 0 0.2 0.2 {}
T {dummies of the pnp array,
five rows of seven} 1982 60 0 0 0.2 0.2 {}
T {end dummies of the
resistor rows} 2215 60 0 0 0.2 0.2 {}
T {second-order correction, (VA - VQ)/R4 sunk from VA and VB} 2560 -620 0 0 0.25 0.25 {}
T {flat copy of the mirror current in two
fingers; their width sets the PTAT share} 2420 -470 0 0 0.2 0.2 {}
T {two units either side of Q1,
at under half its density} 2370 -80 0 0 0.2 0.2 {}
T {10 units, set in simulation near
R3/(XTI - 1) for the kit's XTI of 5} 2770 -180 0 0 0.2 0.2 {}
T {flat tail share} 2990 -480 0 0 0.2 0.2 {}
T {START pulls the tail up hard
until the correction current
flows, then MSN holds it low} 3150 -560 0 0 0.2 0.2 {}
T {loads at the density of MC, so CGATE
rests at LOAD and the offset cancels} 3370 -480 0 0 0.2 0.2 {}
T {forcing pair holds VC at VA, and its
offset moves Vref by 3.5 mV per mV} 3370 -190 0 0 0.2 0.2 {}
T {R4 current,
half each} 3990 -480 0 0 0.2 0.2 {}
T {copy of MC} 4290 -480 0 0 0.2 0.2 {}
T {tail follows the
correction current} 3540 170 0 0 0.2 0.2 {}
T {short and wide, so START
is released well before
SINK reaches its level} 3130 170 0 0 0.2 0.2 {}
T {equal copies into VA and VB, while MNQ
takes the R4 current back out of VQ
so that Q3 stays at a flat current} 4590 170 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} 280 -380 0 0 {name=M1[1:8]
W=10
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
C {sky130_fd_pr/pfet3_01v8.sym} 880 -380 0 0 {name=M2[1:8]
W=10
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
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -380 0 0 {name=M3[1:8]
W=9.935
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
C {sky130_fd_pr/res_high_po_1p41.sym} 960 -150 0 0 {name=R1[1:8]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l7 sig_type=std_logic lab=VB,R1_[1:7]}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -120 0 0 {name=l9 sig_type=std_logic lab=R1_[1:7],VE}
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
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -100 0 0 {name=R2[1:35]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1660 -130 0 0 {name=l16 sig_type=std_logic lab=VOUT,R2_[1:34]}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -70 0 0 {name=l18 sig_type=std_logic lab=R2_[1:34],VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1940 20 0 0 {name=QD[0:23]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 20 0 0 {name=RD[1:8]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 1500 -500 2600 -500 {lab=VDD}
N 2600 -500 3020 -500 {lab=VDD}
N 3020 -500 3180 -500 {lab=VDD}
N 3180 -500 3420 -500 {lab=VDD}
N 3420 -500 3720 -500 {lab=VDD}
N 3720 -500 4020 -500 {lab=VDD}
N 4020 -500 4320 -500 {lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2580 -380 0 0 {name=MQ[1:2]
W=10.66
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
N 2600 -500 2600 -410 {lab=VDD}
C {devices/lab_pin.sym} 2560 -380 0 0 {name=lc1 sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/pfet3_01v8.sym} 3000 -380 0 0 {name=MBP
W=5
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
N 3020 -500 3020 -410 {lab=VDD}
C {devices/lab_pin.sym} 2980 -380 0 0 {name=lc2 sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/pfet3_01v8.sym} 3160 -380 0 0 {name=MSP
W=1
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
N 3180 -500 3180 -410 {lab=VDD}
C {devices/lab_pin.sym} 3140 -380 0 0 {name=lc3 sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -380 0 0 {name=MFL
W=10
L=10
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
N 3420 -500 3420 -410 {lab=VDD}
C {devices/lab_pin.sym} 3380 -380 0 0 {name=lc4 sig_type=std_logic lab=LOAD}
C {sky130_fd_pr/pfet3_01v8.sym} 3700 -380 0 0 {name=MFO
W=10
L=10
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
N 3720 -500 3720 -410 {lab=VDD}
C {devices/lab_pin.sym} 3680 -380 0 0 {name=lc5 sig_type=std_logic lab=LOAD}
C {sky130_fd_pr/pfet3_01v8.sym} 4000 -380 0 0 {name=MC[1:2]
W=10
L=10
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
N 4020 -500 4020 -410 {lab=VDD}
C {devices/lab_pin.sym} 3980 -380 0 0 {name=lc6 sig_type=std_logic lab=CGATE}
C {sky130_fd_pr/pfet3_01v8.sym} 4300 -380 0 0 {name=MD[1:2]
W=10
L=10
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
N 4320 -500 4320 -410 {lab=VDD}
C {devices/lab_pin.sym} 4280 -380 0 0 {name=lc7 sig_type=std_logic lab=CGATE}
N 2600 -350 2600 -180 {lab=VQ}
C {sky130_fd_pr/pnp_05v5.sym} 2580 -150 0 0 {name=Q3[1:2]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
N 2600 -120 2600 -100 {lab=VSS}
N 2600 -100 2600 250 {lab=VSS}
N 2560 -150 2560 -100 {lab=VSS}
N 2560 -100 2600 -100 {lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2740 -250 0 0 {name=R4[1:10]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2740 -280 0 0 {name=lc8 sig_type=std_logic lab=VC,R4_[1:9]}
C {devices/lab_pin.sym} 2720 -250 0 0 {name=lc9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 -220 0 0 {name=lc10 sig_type=std_logic lab=R4_[1:9],VQ}
N 3020 -350 3020 70 {lab=BIAS}
N 3180 -350 3180 70 {lab=START}
N 3420 -350 3420 -130 {lab=LOAD}
N 3720 -350 3720 -130 {lab=CGATE}
C {sky130_fd_pr/nfet3_01v8.sym} 3400 -100 0 0 {name=MFC
W=40
L=10
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 -100 0 0 {name=MFA
W=40
L=10
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=lc11 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=lc12 sig_type=std_logic lab=VA}
N 3420 -70 3420 0 {lab=TAIL}
N 3720 -70 3720 0 {lab=TAIL}
N 3420 0 3570 0 {lab=TAIL}
N 3570 0 3720 0 {lab=TAIL}
N 3720 0 3870 0 {lab=TAIL}
N 3870 0 4020 0 {lab=TAIL}
N 3570 0 3570 70 {lab=TAIL}
N 3870 0 3870 70 {lab=TAIL}
N 4020 0 4020 70 {lab=TAIL}
N 4020 -350 4020 -280 {lab=VC}
C {devices/lab_pin.sym} 4020 -280 0 0 {name=lc13 sig_type=std_logic lab=VC}
N 4320 -350 4320 70 {lab=SINK}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 100 0 0 {name=MBN
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3020 130 3020 250 {lab=VSS}
C {devices/lab_pin.sym} 2980 100 0 0 {name=lc14 sig_type=std_logic lab=BIAS}
C {sky130_fd_pr/nfet3_01v8.sym} 3160 100 0 0 {name=MSN
W=2.5
L=0.25
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3180 130 3180 250 {lab=VSS}
C {devices/lab_pin.sym} 3140 100 0 0 {name=lc15 sig_type=std_logic lab=SINK}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 100 0 0 {name=MFT[1:2]
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3570 130 3570 250 {lab=VSS}
C {devices/lab_pin.sym} 3530 100 0 0 {name=lc16 sig_type=std_logic lab=SINK}
C {sky130_fd_pr/nfet3_01v8.sym} 3850 100 0 0 {name=MFB
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 3870 130 3870 250 {lab=VSS}
C {devices/lab_pin.sym} 3830 100 0 0 {name=lc17 sig_type=std_logic lab=BIAS}
C {sky130_fd_pr/nfet3_01v8.sym} 4000 100 0 0 {name=MFS
W=0.55
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4020 130 4020 250 {lab=VSS}
C {devices/lab_pin.sym} 3980 100 0 0 {name=lc18 sig_type=std_logic lab=START}
C {sky130_fd_pr/nfet3_01v8.sym} 4300 100 0 0 {name=MN0[1:2]
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4320 130 4320 250 {lab=VSS}
C {devices/lab_pin.sym} 4280 100 0 0 {name=lc19 sig_type=std_logic lab=SINK}
C {sky130_fd_pr/nfet3_01v8.sym} 4600 100 0 0 {name=MNA[1:2]
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4620 130 4620 250 {lab=VSS}
C {devices/lab_pin.sym} 4580 100 0 0 {name=lc20 sig_type=std_logic lab=SINK}
N 4620 70 4620 40 {lab=VA}
C {devices/lab_pin.sym} 4620 40 0 0 {name=lc21 sig_type=std_logic lab=VA}
C {sky130_fd_pr/nfet3_01v8.sym} 4900 100 0 0 {name=MNB[1:2]
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 4920 130 4920 250 {lab=VSS}
C {devices/lab_pin.sym} 4880 100 0 0 {name=lc22 sig_type=std_logic lab=SINK}
N 4920 70 4920 40 {lab=VB}
C {devices/lab_pin.sym} 4920 40 0 0 {name=lc23 sig_type=std_logic lab=VB}
C {sky130_fd_pr/nfet3_01v8.sym} 5200 100 0 0 {name=MNQ[1:2]
W=2
L=20
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 5220 130 5220 250 {lab=VSS}
C {devices/lab_pin.sym} 5180 100 0 0 {name=lc24 sig_type=std_logic lab=SINK}
N 5220 70 5220 40 {lab=VQ}
C {devices/lab_pin.sym} 5220 40 0 0 {name=lc25 sig_type=std_logic lab=VQ}
N 2200 250 2600 250 {lab=VSS}
N 2600 250 3020 250 {lab=VSS}
N 3020 250 3180 250 {lab=VSS}
N 3180 250 3570 250 {lab=VSS}
N 3570 250 3870 250 {lab=VSS}
N 3870 250 4020 250 {lab=VSS}
N 4020 250 4320 250 {lab=VSS}
N 4320 250 4620 250 {lab=VSS}
N 4620 250 4920 250 {lab=VSS}
N 4920 250 5220 250 {lab=VSS}
C {devices/lab_wire.sym} 2600 -350 0 0 {name=lwVQ sig_type=std_logic lab=VQ}
C {devices/lab_wire.sym} 3020 -350 0 0 {name=lwBIAS sig_type=std_logic lab=BIAS}
C {devices/lab_wire.sym} 3180 -350 0 0 {name=lwSTART sig_type=std_logic lab=START}
C {devices/lab_wire.sym} 3420 -350 0 0 {name=lwLOAD sig_type=std_logic lab=LOAD}
C {devices/lab_wire.sym} 3720 -350 0 0 {name=lwCGATE sig_type=std_logic lab=CGATE}
C {devices/lab_wire.sym} 4320 -350 0 0 {name=lwSINK sig_type=std_logic lab=SINK}
C {devices/lab_wire.sym} 3870 0 0 0 {name=lwTAIL sig_type=std_logic lab=TAIL}

