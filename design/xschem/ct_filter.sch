v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 kohm} 215 -100 0 0 0.2 0.2 {}
T {10 pF, pole at 1.6 MHz} 380 100 0 0 0.2 0.2 {}
T {wire to the pin} 540 100 0 0 0.2 0.2 {}
T {holds the pin at VSS
while PROTECT is high;
0.5 um for low leakage} 700 100 0 0 0.2 0.2 {}
N 40 -60 200 -60 {lab=VOUT}
N 200 0 360 0 {lab=VREF}
N 360 0 500 0 {lab=VREF}
N 500 0 680 0 {lab=VREF}
N 680 0 820 0 {lab=VREF}
N 360 0 360 30 {lab=VREF}
N 500 0 500 30 {lab=VREF}
N 680 0 680 30 {lab=VREF}
N 180 -30 180 160 {lab=VSS}
N 360 90 360 160 {lab=VSS}
N 500 90 500 160 {lab=VSS}
N 680 90 680 160 {lab=VSS}
N 40 160 180 160 {lab=VSS}
N 180 160 360 160 {lab=VSS}
N 360 160 500 160 {lab=VSS}
N 500 160 680 160 {lab=VSS}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {devices/opin.sym} 820 0 0 0 {name=p2 lab=VREF sim_pinnumber=2}
C {devices/iopin.sym} 40 160 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=PROTECT sim_pinnumber=4}
C {devices/lab_pin.sym} 40 60 0 1 {name=l4 sig_type=std_logic lab=PROTECT}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -30 0 0 {name=RF
L=42.75
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 60 0 0 {name=CF model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/capa.sym} 500 60 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 660 60 0 0 {name=MSH
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 640 60 0 0 {name=l2 sig_type=std_logic lab=PROTECT}
C {devices/lab_pin.sym} 680 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
