v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 kohm} 215 -100 0 0 0.2 0.2 {}
T {10 pF, pole at 1.6 MHz} 380 100 0 0 0.2 0.2 {}
T {wire to the pin} 540 100 0 0 0.2 0.2 {}
N 40 -60 200 -60 {lab=VOUT}
N 200 0 360 0 {lab=VREF}
N 360 0 500 0 {lab=VREF}
N 500 0 660 0 {lab=VREF}
N 360 0 360 30 {lab=VREF}
N 500 0 500 30 {lab=VREF}
N 180 -30 180 160 {lab=VSS}
N 360 90 360 160 {lab=VSS}
N 500 90 500 160 {lab=VSS}
N 40 160 180 160 {lab=VSS}
N 180 160 360 160 {lab=VSS}
N 360 160 500 160 {lab=VSS}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=VOUT sim_pinnumber=1}
C {devices/opin.sym} 660 0 0 0 {name=p2 lab=VREF sim_pinnumber=2}
C {devices/iopin.sym} 40 160 0 1 {name=p3 lab=VSS sim_pinnumber=3}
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
