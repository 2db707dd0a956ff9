v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core, 1:8 in weak inversion} 400 -360 0 0 0.25 0.25 {}
T {lvt for headroom at 1.62 V} 220 -270 0 0 0.2 0.2 {}
T {matched to MP1} 760 -270 0 0 0.2 0.2 {}
T {eight units, ln 8 sets the gm} 250 110 0 0 0.2 0.2 {}
T {unit of every IBIAS copy,
weak inversion at 1 uA} 740 90 0 0 0.2 0.2 {}
T {18 core units, 1 uA,
gm1 tracks the core resistors} 420 240 0 0 0.2 0.2 {}
T {source node} 540 175 0 0 0.2 0.2 {}
T {pulls IBSU down while
the cell is off} 60 85 0 0 0.2 0.2 {}
T {bias line to tail,
sink and start-up} 880 -20 0 0 0.2 0.2 {}
T {bias line to start-up
and decision stage} 60 -150 0 0 0.2 0.2 {}
N 40 -300 400 -300 {lab=VDD}
N 400 -300 720 -300 {lab=VDD}
N 400 -300 400 -230 {lab=VDD}
N 720 -300 720 -230 {lab=VDD}
N 440 -200 560 -200 {lab=IBSU}
N 560 -200 680 -200 {lab=IBSU}
N 560 -200 560 -140 {lab=IBSU}
N 560 -140 400 -140 {lab=IBSU}
N 400 -170 400 -140 {lab=IBSU}
N 400 -140 400 -80 {lab=IBSU}
N 400 -80 400 10 {lab=IBSU}
N 400 -80 220 -80 {lab=IBSU}
N 220 -80 120 -80 {lab=IBSU}
N 120 -80 40 -80 {lab=IBSU}
N 220 -80 220 10 {lab=IBSU}
N 720 -170 720 -80 {lab=IBIAS}
N 720 -80 720 -20 {lab=IBIAS}
N 720 -20 720 10 {lab=IBIAS}
N 720 -80 860 -80 {lab=IBIAS}
N 860 -80 960 -80 {lab=IBIAS}
N 440 40 560 40 {lab=IBIAS}
N 560 40 680 40 {lab=IBIAS}
N 560 40 560 -20 {lab=IBIAS}
N 560 -20 720 -20 {lab=IBIAS}
N 40 40 180 40 {lab=KICK}
N 400 70 400 100 {lab=NR}
N 400 100 520 100 {lab=NR}
N 40 300 220 300 {lab=VSS}
N 220 300 520 300 {lab=VSS}
N 520 300 720 300 {lab=VSS}
N 720 300 860 300 {lab=VSS}
N 220 70 220 300 {lab=VSS}
N 520 160 520 300 {lab=VSS}
N 720 70 720 300 {lab=VSS}
N 860 -20 860 300 {lab=VSS}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 40 0 0 {name=p3 lab=KICK sim_pinnumber=3}
C {devices/opin.sym} 960 -80 0 0 {name=p4 lab=IBIAS sim_pinnumber=4}
C {devices/opin.sym} 40 -80 0 1 {name=p5 lab=IBSU sim_pinnumber=5}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 -200 0 1 {name=MP1
W=4
L=4
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 -200 0 0 {name=MP2
W=4
L=4
nf=1
mult=1
body=VDD
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 420 40 0 1 {name=MB2[0:7]
W=10
L=2
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 700 40 0 0 {name=MB1
W=10
L=2
nf=1
mult=1
body=VSS
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 40 0 0 {name=MK
W=0.42
L=1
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
C {devices/lab_wire.sym} 470 100 0 0 {name=l1 sig_type=std_logic lab=NR}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 190 0 0 {name=RB[1:18]
L=17.37
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 160 0 0 {name=l2 sig_type=std_logic lab=NR,RB_[1:17]}
C {devices/lab_pin.sym} 380 190 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 220 0 0 {name=l4 sig_type=std_logic lab=RB_[1:17],VSS}
C {devices/capa.sym} 860 -50 0 0 {name=Cw1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 120 -50 0 0 {name=Cw2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 130 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
