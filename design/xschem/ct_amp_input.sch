v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt keeps LOADM near 1 V at ss,
1.62 V, -40 C; strong inversion
for low gm} 60 -280 0 0 0.2 0.2 {}
T {matched to MLM} 660 -280 0 0 0.2 0.2 {}
T {lvt in weak inversion, fits 0.6 V
inputs at 85 C; WL=80 keeps
0.9 mV sigma} 680 20 0 0 0.2 0.2 {}
T {matched to MINP} 400 40 0 0 0.2 0.2 {}
N 40 -320 380 -320 {lab=VDD}
N 380 -320 620 -320 {lab=VDD}
N 380 -320 380 -250 {lab=VDD}
N 620 -320 620 -250 {lab=VDD}
N 420 -220 500 -220 {lab=LOADM}
N 500 -220 580 -220 {lab=LOADM}
N 500 -220 500 -160 {lab=LOADM}
N 500 -160 380 -160 {lab=LOADM}
N 380 -190 380 -160 {lab=LOADM}
N 380 -160 380 -110 {lab=LOADM}
N 380 -110 380 -30 {lab=LOADM}
N 620 -190 620 -110 {lab=LOADP}
N 620 -110 620 -30 {lab=LOADP}
N 40 0 160 0 {lab=INM}
N 160 0 340 0 {lab=INM}
N 660 0 880 0 {lab=INP}
N 880 0 1000 0 {lab=INP}
N 380 30 380 90 {lab=TAIL}
N 380 90 500 90 {lab=TAIL}
N 500 90 620 90 {lab=TAIL}
N 620 30 620 90 {lab=TAIL}
N 620 90 740 90 {lab=TAIL}
N 40 260 160 260 {lab=VSS}
N 160 260 500 260 {lab=VSS}
N 500 260 880 260 {lab=VSS}
N 620 -110 1000 -110 {lab=LOADP}
N 380 -110 40 -110 {lab=LOADM}
C {devices/iopin.sym} 40 -320 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 260 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 1000 0 0 1 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} 40 0 0 0 {name=p4 lab=INM sim_pinnumber=4}
C {devices/iopin.sym} 740 90 0 0 {name=p5 lab=TAIL sim_pinnumber=5}
C {devices/iopin.sym} 1000 -110 0 0 {name=p6 lab=LOADP sim_pinnumber=6}
C {devices/iopin.sym} 40 -110 0 1 {name=p7 lab=LOADM sim_pinnumber=7}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -220 0 1 {name=MLM
W=16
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -220 0 0 {name=MLP
W=16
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 360 0 0 0 {name=MINM
W=40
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 640 0 0 1 {name=MINP
W=40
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
