v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 kohm} 215 -100 0 0 0.2 0.2 {}
T {5 pF} 380 100 0 0 0.2 0.2 {}
T {180 kohm} 695 -100 0 0 0.2 0.2 {}
T {5 pF} 860 100 0 0 0.2 0.2 {}
T {Two sections slow what a supply step couples into VOUT,
so the pin holds its band for about 0.6 us into a dip
to 1.2 V with 1 us edges.} 200 280 0 0 0.2 0.2 {}
T {wire to the pin} 1000 100 0 0 0.2 0.2 {}
T {holds the pin at VSS
while PROTECT is high;
0.5 um for low leakage} 1200 100 0 0 0.2 0.2 {}
N 40 -60 200 -60 {lab=VOUT}
N 180 -30 180 200 {lab=VSS}
N 200 0 360 0 {lab=VMID}
N 360 0 520 0 {lab=VMID}
N 360 0 360 30 {lab=VMID}
N 360 90 360 200 {lab=VSS}
N 520 0 520 -60 {lab=VMID}
N 520 -60 680 -60 {lab=VMID}
N 660 -30 660 200 {lab=VSS}
N 680 0 840 0 {lab=VREF}
N 840 0 980 0 {lab=VREF}
N 980 0 1180 0 {lab=VREF}
N 1180 0 1320 0 {lab=VREF}
N 840 0 840 30 {lab=VREF}
N 840 90 840 200 {lab=VSS}
N 980 0 980 30 {lab=VREF}
N 980 90 980 200 {lab=VSS}
N 1180 0 1180 30 {lab=VREF}
N 1180 90 1180 200 {lab=VSS}
N 40 200 1180 200 {lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -30 0 0 {name=RF
L=85.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 60 0 0 {name=CM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 0 1 0 {name=l1 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 -30 0 0 {name=RO
L=769.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 60 0 0 {name=CF model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/capa.sym} 980 60 0 0 {name=Cw1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=MSH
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
C {devices/lab_pin.sym} 1140 60 0 0 {name=l2 sig_type=std_logic lab=PROTECT}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {devices/opin.sym} 1320 0 0 0 {name=p2 lab=VREF sim_pinnumber=2}
C {devices/iopin.sym} 40 200 0 1 {name=p3 lab=VSS sim_pinnumber=3}
C {devices/ipin.sym} 40 60 0 0 {name=p4 lab=PROTECT sim_pinnumber=4}
C {devices/lab_pin.sym} 40 60 0 1 {name=l4 sig_type=std_logic lab=PROTECT}
