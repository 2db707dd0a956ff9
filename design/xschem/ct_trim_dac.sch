v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference from the core gate} 40 -470 0 0 0.25 0.25 {}
T {binary units sink from LOADM, raising LOADP through the mirror} 460 -240 0 0 0.25 0.25 {}
T {15.5 fixed units on LOADP} 1760 -240 0 0 0.25 0.25 {}
T {half unit on LOADP while CAL is high,
so that the search rounds to the nearest code} 2200 -290 0 0 0.25 0.25 {}
T {1/8 of M1, so the step
follows the core current} 310 -335 0 0 0.2 0.2 {}
T {44 units of the unit's
own geometry, so the
44:1 ratio holds over
temperature} 10 40 0 0 0.2 0.2 {}
T {gate bus over
every unit row} 295 60 0 0 0.2 0.2 {}
T {switch drains} 675 -165 0 0 0.2 0.2 {}
T {bit 0 switch} 475 -40 0 0 0.2 0.2 {}
T {bit 1 switch} 735 -40 0 0 0.2 0.2 {}
T {bit 2 switch} 995 -40 0 0 0.2 0.2 {}
T {bit 3 switch} 1255 -40 0 0 0.2 0.2 {}
T {bit 4 switch} 1515 -40 0 0 0.2 0.2 {}
T {unit, 17 nA, one LSB of
about 0.49 mV at the input} 475 60 0 0 0.2 0.2 {}
T {2 units} 735 60 0 0 0.2 0.2 {}
T {4 units} 995 60 0 0 0.2 0.2 {}
T {8 units} 1255 60 0 0 0.2 0.2 {}
T {16 units} 1515 60 0 0 0.2 0.2 {}
T {always on, matches
the bit switches} 1880 -85 0 0 0.2 0.2 {}
T {15 fixed units centre
the range at 15.5 LSB} 1775 192 0 0 0.2 0.2 {}
T {half unit,
two in series} 2075 25 0 0 0.2 0.2 {}
T {half unit} 2075 150 0 0 0.2 0.2 {}
T {on while CAL is high} 2420 -80 0 0 0.2 0.2 {}
T {half unit,
two in series} 2415 25 0 0 0.2 0.2 {}
T {half unit} 2415 150 0 0 0.2 0.2 {}
T {fixed-side drain} 2495 -165 0 0 0.2 0.2 {}
N 40 -400 200 -400 {lab=VDD}
N 200 -400 1720 -400 {lab=VDD}
N 200 -400 200 -350 {lab=VDD}
N 1720 -400 1720 -80 {lab=VDD}
N 40 -320 160 -320 {lab=PGATE}
N 200 -290 200 0 {lab=DREF}
N 200 0 200 100 {lab=DREF}
N 200 100 200 130 {lab=DREF}
N 200 0 280 0 {lab=DREF}
N 160 160 160 100 {lab=DREF}
N 160 100 200 100 {lab=DREF}
N 160 160 160 230 {lab=DREF}
N 160 230 420 230 {lab=DREF}
N 420 230 680 230 {lab=DREF}
N 680 230 940 230 {lab=DREF}
N 940 230 1200 230 {lab=DREF}
N 1200 230 1460 230 {lab=DREF}
N 1460 230 1720 230 {lab=DREF}
N 1720 230 1920 230 {lab=DREF}
N 1920 230 2260 230 {lab=DREF}
N 420 160 420 230 {lab=DREF}
N 680 160 680 230 {lab=DREF}
N 940 160 940 230 {lab=DREF}
N 1200 160 1200 230 {lab=DREF}
N 1460 160 1460 230 {lab=DREF}
N 1720 160 1720 230 {lab=DREF}
N 1920 40 1920 160 {lab=DREF}
N 1920 160 1920 230 {lab=DREF}
N 2260 40 2260 160 {lab=DREF}
N 2260 160 2260 230 {lab=DREF}
N 340 -180 460 -180 {lab=LOADM}
N 460 -180 620 -180 {lab=LOADM}
N 620 -180 720 -180 {lab=LOADM}
N 720 -180 980 -180 {lab=LOADM}
N 980 -180 1240 -180 {lab=LOADM}
N 1240 -180 1500 -180 {lab=LOADM}
N 460 -180 460 -110 {lab=LOADM}
N 720 -180 720 -110 {lab=LOADM}
N 980 -180 980 -110 {lab=LOADM}
N 1240 -180 1240 -110 {lab=LOADM}
N 1500 -180 1500 -110 {lab=LOADM}
N 400 -80 420 -80 {lab=TRIM0}
N 660 -80 680 -80 {lab=TRIM1}
N 920 -80 940 -80 {lab=TRIM2}
N 1180 -80 1200 -80 {lab=TRIM3}
N 1440 -80 1460 -80 {lab=TRIM4}
N 460 -50 460 130 {lab=NB0}
N 720 -50 720 130 {lab=NB1}
N 980 -50 980 130 {lab=NB2}
N 1240 -50 1240 130 {lab=NB3}
N 1500 -50 1500 130 {lab=NB4}
N 1760 -50 1760 10 {lab=NF}
N 1760 10 1760 130 {lab=NF}
N 1760 10 1960 10 {lab=NF}
N 1960 70 1960 130 {lab=NH}
N 2300 -50 2300 10 {lab=NC}
N 2300 70 2300 130 {lab=NCH}
N 2200 -80 2260 -80 {lab=CAL}
N 1760 -180 1760 -110 {lab=LOADP}
N 1760 -180 2300 -180 {lab=LOADP}
N 2300 -180 2440 -180 {lab=LOADP}
N 2440 -180 2560 -180 {lab=LOADP}
N 2300 -180 2300 -110 {lab=LOADP}
N 40 290 200 290 {lab=VSS}
N 200 290 460 290 {lab=VSS}
N 460 290 720 290 {lab=VSS}
N 720 290 980 290 {lab=VSS}
N 980 290 1240 290 {lab=VSS}
N 1240 290 1500 290 {lab=VSS}
N 1500 290 1760 290 {lab=VSS}
N 1760 290 1960 290 {lab=VSS}
N 1960 290 2300 290 {lab=VSS}
N 200 190 200 290 {lab=VSS}
N 460 190 460 290 {lab=VSS}
N 720 190 720 290 {lab=VSS}
N 980 190 980 290 {lab=VSS}
N 1240 190 1240 290 {lab=VSS}
N 1500 190 1500 290 {lab=VSS}
N 1760 190 1760 290 {lab=VSS}
N 1960 190 1960 290 {lab=VSS}
N 2300 190 2300 290 {lab=VSS}
C {devices/iopin.sym} 40 -400 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 290 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=PGATE sim_pinnumber=3}
C {devices/ipin.sym} 1440 -80 0 0 {name=p4 lab=TRIM4 sim_pinnumber=4}
C {devices/ipin.sym} 1180 -80 0 0 {name=p5 lab=TRIM3 sim_pinnumber=5}
C {devices/ipin.sym} 920 -80 0 0 {name=p6 lab=TRIM2 sim_pinnumber=6}
C {devices/ipin.sym} 660 -80 0 0 {name=p7 lab=TRIM1 sim_pinnumber=7}
C {devices/ipin.sym} 400 -80 0 0 {name=p8 lab=TRIM0 sim_pinnumber=8}
C {devices/ipin.sym} 2200 -80 0 0 {name=p9 lab=CAL sim_pinnumber=9}
C {devices/iopin.sym} 2560 -180 0 0 {name=p10 lab=LOADP sim_pinnumber=10}
C {devices/iopin.sym} 340 -180 0 1 {name=p11 lab=LOADM sim_pinnumber=11}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -320 0 0 {name=MR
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
C {sky130_fd_pr/nfet3_01v8.sym} 180 160 0 0 {name=MN[0:43]
W=0.42
L=15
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
C {devices/capa.sym} 280 30 0 0 {name=Cw1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 280 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l2 sig_type=std_logic lab=DREF}
C {devices/capa.sym} 620 -150 0 0 {name=Cw2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 440 -80 0 0 {name=MS0
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 -80 0 0 {name=MS1
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 960 -80 0 0 {name=MS2
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1220 -80 0 0 {name=MS3
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -80 0 0 {name=MS4
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 460 20 0 1 {name=l4 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 720 20 0 1 {name=l5 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 980 20 0 1 {name=l6 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1240 20 0 1 {name=l7 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l8 sig_type=std_logic lab=NB4}
C {sky130_fd_pr/nfet3_01v8.sym} 440 160 0 0 {name=MU0[0:0]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 700 160 0 0 {name=MU1[0:1]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 960 160 0 0 {name=MU2[0:3]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1220 160 0 0 {name=MU3[0:7]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1480 160 0 0 {name=MU4[0:15]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1740 -80 0 0 {name=MSF
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1760 -20 0 1 {name=l9 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet3_01v8.sym} 1740 160 0 0 {name=MF[0:14]
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1940 40 0 0 {name=MH_1
W=0.42
L=15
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
C {devices/lab_pin.sym} 1960 100 0 1 {name=l10 sig_type=std_logic lab=NH}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 160 0 0 {name=MH_2
W=0.42
L=15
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
C {sky130_fd_pr/nfet3_01v8.sym} 2280 -80 0 0 {name=MSC
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2300 -20 0 1 {name=l11 sig_type=std_logic lab=NC}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 40 0 0 {name=MC_1
W=0.42
L=15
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
C {devices/lab_pin.sym} 2300 100 0 1 {name=l12 sig_type=std_logic lab=NCH}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 160 0 0 {name=MC_2
W=0.42
L=15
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
C {devices/capa.sym} 2440 -150 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2440 -120 0 0 {name=l13 sig_type=std_logic lab=VSS}
