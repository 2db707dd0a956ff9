v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input switches} 160 -160 0 0 0.25 0.25 {}
T {tail and second stage} 1760 -200 0 0 0.25 0.25 {}
T {miller capacitor, both plates freed while CAL is high} 2560 -480 0 0 0.25 0.25 {}
T {The plates return when CAL falls, two cycles before HOLD closes the loop,
so OUT is back at the held PGATE when the loop switch closes.} 2560 -455 0 0 0.2 0.2 {}
T {loop switch} 3440 -200 0 0 0.25 0.25 {}
T {decision stage, OUT against the held PGATE} 4000 -480 0 0 0.25 0.25 {}
T {INP to VB
in normal use} 215 70 0 0 0.2 0.2 {}
T {lvt pair} 415 70 0 0 0.2 0.2 {}
T {INP to VA
in calibration} 615 135 0 0 0.2 0.2 {}
T {lvt pair} 815 135 0 0 0.2 0.2 {}
T {always on, matches
the INP switch
resistance and leakage} 1015 135 0 0 0.2 0.2 {}
T {always on} 1215 135 0 0 0.2 0.2 {}
T {first-stage output} 1850 -85 0 0 0.2 0.2 {}
T {three IBIAS units,
1.5 uA a side} 1760 190 0 0 0.2 0.2 {}
T {same current density as the load;
small gate keeps LOADP fast
in calibration} 2310 -190 0 0 0.2 0.2 {}
T {ten stacks of two IBIAS units, the current of five
and about twice their output resistance, for 70 dB
of loop gain at 85 C and 1.62 V; reaches 0.28 V at ss, -40 C} 2480 185 0 0 0.2 0.2 {}
T {second stage to the
switches and decision stage} 2415 75 0 0 0.2 0.2 {}
T {frees the output plate
too, so OUT cannot
disturb LOADP} 2575 -60 0 0 0.2 0.2 {}
T {standard pmos, 0.5 um: an lvt or
short one leaked into the freed plate
at 85 C while OUT sat near VDD} 2775 -60 0 0 0.2 0.2 {}
T {about 20 kohm, moves the
right-half-plane zero out} 2915 -160 0 0 0.2 0.2 {}
T {20 pF sets 60 degrees
with the 30 pF gate load} 3030 -270 0 0 0.2 0.2 {}
T {lvt pair conducts at
mid-rail at every corner} 3095 -330 0 0 0.2 0.2 {}
T {lvt, 0.35 um is its
shortest length} 3295 -330 0 0 0.2 0.2 {}
T {capacitor plate} 3530 -305 0 0 0.2 0.2 {}
T {2 kohm against 30 pF keeps
its pole above 2 MHz} 3475 -25 0 0 0.2 0.2 {}
T {small charge step on the held gate;
pmos of 0.5 um, since 0.15 um leaked
into it with OUT near VDD} 3675 -25 0 0 0.2 0.2 {}
T {loop switch to the core} 3815 -165 0 0 0.2 0.2 {}
T {pmos copy} 4010 -425 0 0 0.2 0.2 {}
T {1 uA tail} 4375 -320 0 0 0.2 0.2 {}
T {the whole stage draws
nothing outside calibration} 4115 -270 0 0 0.2 0.2 {}
T {1 uA reference} 4115 -75 0 0 0.2 0.2 {}
T {pmos pair reaches PGATE
down to 0.28 V} 4255 35 0 0 0.2 0.2 {}
T {gate only on
the held node} 4390 -60 0 0 0.2 0.2 {}
T {mirror load} 4150 185 0 0 0.2 0.2 {}
T {matched to MDL1} 4495 185 0 0 0.2 0.2 {}
T {holds the output low
outside calibration} 4715 185 0 0 0.2 0.2 {}
T {inverter} 4955 -10 0 0 0.2 0.2 {}
T {inverter} 4955 185 0 0 0.2 0.2 {}
T {CMP high when OUT
is above PGATE} 5155 -25 0 0 0.2 0.2 {}
T {inverter} 5155 185 0 0 0.2 0.2 {}
T {to the logic buffer} 5275 165 0 0 0.2 0.2 {}
T {gate floor} 5420 -480 0 0 0.25 0.25 {}
T {0.6/20 replica of the 80/20
mirrors; at 0.25 uA its gate
sits 50 to 250 mV below
PGATE over the corners} 5300 -290 0 0 0.2 0.2 {}
T {a quarter of
an IBIAS unit} 5300 220 0 0 0.2 0.2 {}
T {0.1 uA tail} 5740 -460 0 0 0.2 0.2 {}
T {lvt pair, inputs
near VSS} 5830 -300 0 0 0.2 0.2 {}
T {mirror load} 5500 100 0 0 0.2 0.2 {}
T {FLOORB falls when
PGATE drops below RG} 6000 -100 0 0 0.2 0.2 {}
T {ten IBSU units, about
10 uA, twice the sink
of the second stage} 6200 -470 0 0 0.2 0.2 {}
T {open while HOLD is high,
when the gate is held and the
floor has nothing to catch} 6200 -340 0 0 0.2 0.2 {}
T {lifts PGATE at the floor;
1 um long for low leakage
onto the held gate} 6200 -210 0 0 0.2 0.2 {}
T {At the floor PGATE is lifted by a limited current, which caps the mirrors at about the
replica current density and stops the core kick (FLOORB), without a load on PGATE above it.} 5300 360 0 0 0.2 0.2 {}
N 40 -500 2300 -500 {lab=VDD}
N 2300 -500 4100 -500 {lab=VDD}
N 4100 -500 4360 -500 {lab=VDD}
N 4360 -500 4940 -500 {lab=VDD}
N 4940 -500 5140 -500 {lab=VDD}
N 40 300 1900 300 {lab=VSS}
N 1900 300 2300 300 {lab=VSS}
N 2300 300 4100 300 {lab=VSS}
N 4100 300 4240 300 {lab=VSS}
N 4240 300 4480 300 {lab=VSS}
N 4480 300 4700 300 {lab=VSS}
N 4700 300 4940 300 {lab=VSS}
N 4940 300 5140 300 {lab=VSS}
N 5140 300 5260 300 {lab=VSS}
N 200 -30 200 -60 {lab=INP}
N 400 -30 400 -60 {lab=INP}
N 600 -30 600 -60 {lab=INP}
N 800 -30 800 -60 {lab=INP}
N 200 -60 400 -60 {lab=INP}
N 400 -60 600 -60 {lab=INP}
N 600 -60 800 -60 {lab=INP}
N 800 -60 800 -100 {lab=INP}
N 800 -100 1400 -100 {lab=INP}
N 1000 -30 1000 -60 {lab=INM}
N 1200 -30 1200 -60 {lab=INM}
N 1000 -60 1200 -60 {lab=INM}
N 1200 -60 1400 -60 {lab=INM}
N 200 30 200 60 {lab=VB}
N 400 30 400 60 {lab=VB}
N 40 60 200 60 {lab=VB}
N 200 60 400 60 {lab=VB}
N 600 30 600 120 {lab=VA}
N 800 30 800 120 {lab=VA}
N 1000 30 1000 120 {lab=VA}
N 1200 30 1200 120 {lab=VA}
N 40 120 600 120 {lab=VA}
N 600 120 800 120 {lab=VA}
N 800 120 1000 120 {lab=VA}
N 1000 120 1200 120 {lab=VA}
N 1700 -100 1800 -100 {lab=LOADP}
N 1800 -100 2160 -100 {lab=LOADP}
N 2160 -100 2260 -100 {lab=LOADP}
N 2160 -100 2160 -430 {lab=LOADP}
N 2160 -430 3080 -430 {lab=LOADP}
N 3080 -430 3280 -430 {lab=LOADP}
N 3080 -400 3080 -430 {lab=LOADP}
N 3280 -400 3280 -430 {lab=LOADP}
N 2300 -130 2300 -500 {lab=VDD}
N 2300 -70 2300 0 {lab=OUT}
N 2300 0 2300 80 {lab=OUT}
N 2300 260 2300 300 {lab=VSS}
N 2300 140 2300 200 {lab=NS_[0:9]}
N 2100 110 2260 110 {lab=IBIAS}
N 2100 110 2100 150 {lab=IBIAS}
N 2100 230 2260 230 {lab=IBIAS}
N 1900 180 1900 300 {lab=VSS}
N 1900 120 1900 40 {lab=TAIL}
N 1900 40 1800 40 {lab=TAIL}
N 1940 150 2100 150 {lab=IBIAS}
N 2100 150 2100 230 {lab=IBIAS}
N 2020 230 2100 230 {lab=IBIAS}
N 2300 0 2400 0 {lab=OUT}
N 2400 0 2560 0 {lab=OUT}
N 2560 0 2760 0 {lab=OUT}
N 2760 0 3460 0 {lab=OUT}
N 3460 0 3660 0 {lab=OUT}
N 3660 0 3780 0 {lab=OUT}
N 2560 -70 2560 0 {lab=OUT}
N 2760 -70 2760 0 {lab=OUT}
N 2560 -130 2560 -160 {lab=CCR}
N 2760 -130 2760 -160 {lab=CCR}
N 2560 -160 2760 -160 {lab=CCR}
N 2760 -160 2900 -160 {lab=CCR}
N 2900 -220 2900 -240 {lab=CCB}
N 2900 -300 2900 -320 {lab=CCA}
N 2900 -320 3080 -320 {lab=CCA}
N 3080 -320 3280 -320 {lab=CCA}
N 3280 -320 3480 -320 {lab=CCA}
N 3080 -340 3080 -320 {lab=CCA}
N 3280 -340 3280 -320 {lab=CCA}
N 3460 -30 3460 0 {lab=OUT}
N 3660 -30 3660 0 {lab=OUT}
N 3460 -90 3460 -120 {lab=PGATE}
N 3660 -90 3660 -120 {lab=PGATE}
N 3460 -120 3660 -120 {lab=PGATE}
N 3660 -120 3800 -120 {lab=PGATE}
N 3800 -120 3880 -120 {lab=PGATE}
N 4100 -380 4100 -500 {lab=VDD}
N 4360 -380 4360 -500 {lab=VDD}
N 4140 -350 4230 -350 {lab=DBIAS}
N 4230 -350 4320 -350 {lab=DBIAS}
N 4230 -350 4230 -290 {lab=DBIAS}
N 4230 -290 4100 -290 {lab=DBIAS}
N 4100 -320 4100 -290 {lab=DBIAS}
N 4100 -290 4100 -230 {lab=DBIAS}
N 4100 -170 4100 -140 {lab=DB1}
N 4100 -80 4100 300 {lab=VSS}
N 4360 -320 4360 -100 {lab=DT}
N 4240 -100 4360 -100 {lab=DT}
N 4360 -100 4480 -100 {lab=DT}
N 4240 -100 4240 -30 {lab=DT}
N 4480 -100 4480 -30 {lab=DT}
N 4280 150 4360 150 {lab=DX}
N 4360 150 4440 150 {lab=DX}
N 4360 150 4360 90 {lab=DX}
N 4360 90 4240 90 {lab=DX}
N 4240 30 4240 90 {lab=DX}
N 4240 90 4240 120 {lab=DX}
N 4480 30 4480 90 {lab=DY}
N 4480 90 4480 120 {lab=DY}
N 4480 90 4700 90 {lab=DY}
N 4700 90 4700 120 {lab=DY}
N 4700 90 4900 90 {lab=DY}
N 4240 180 4240 300 {lab=VSS}
N 4480 180 4480 300 {lab=VSS}
N 4700 180 4700 300 {lab=VSS}
N 4900 40 4900 90 {lab=DY}
N 4900 90 4900 150 {lab=DY}
N 4940 10 4940 -500 {lab=VDD}
N 4940 70 4940 95 {lab=DZ}
N 4940 95 4940 120 {lab=DZ}
N 4940 95 5100 95 {lab=DZ}
N 4940 180 4940 300 {lab=VSS}
N 5100 40 5100 95 {lab=DZ}
N 5100 95 5100 150 {lab=DZ}
N 5140 10 5140 -500 {lab=VDD}
N 5140 70 5140 95 {lab=CMP}
N 5140 95 5140 120 {lab=CMP}
N 5140 95 5260 95 {lab=CMP}
N 5260 95 5360 95 {lab=CMP}
N 5140 180 5140 300 {lab=VSS}
N 5260 155 5260 300 {lab=VSS}
C {devices/iopin.sym} 40 -500 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 1800 40 0 1 {name=p3 lab=TAIL sim_pinnumber=3}
C {devices/iopin.sym} 1700 -100 0 1 {name=p4 lab=LOADP sim_pinnumber=4}
C {devices/opin.sym} 3780 0 0 0 {name=p5 lab=OUT sim_pinnumber=5}
C {devices/iopin.sym} 3880 -120 0 0 {name=p6 lab=PGATE sim_pinnumber=6}
C {devices/ipin.sym} 40 120 0 0 {name=p7 lab=VA sim_pinnumber=7}
C {devices/ipin.sym} 40 60 0 0 {name=p8 lab=VB sim_pinnumber=8}
C {devices/opin.sym} 1400 -100 0 0 {name=p9 lab=INP sim_pinnumber=9}
C {devices/opin.sym} 1400 -60 0 0 {name=p10 lab=INM sim_pinnumber=10}
C {devices/ipin.sym} 2020 230 0 0 {name=p11 lab=IBIAS sim_pinnumber=11}
C {devices/ipin.sym} 100 -420 0 0 {name=p12 lab=HOLD sim_pinnumber=12}
C {devices/ipin.sym} 100 -380 0 0 {name=p13 lab=HOLDB sim_pinnumber=13}
C {devices/ipin.sym} 100 -340 0 0 {name=p14 lab=CAL sim_pinnumber=14}
C {devices/ipin.sym} 100 -300 0 0 {name=p15 lab=CALB sim_pinnumber=15}
C {devices/opin.sym} 5360 95 0 0 {name=p16 lab=CMP sim_pinnumber=16}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 0 0 0 {name=SBN
W=2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 160 0 0 0 {name=l1 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 0 2 1 {name=SBP
W=2
L=0.35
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
C {devices/lab_pin.sym} 360 0 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 580 0 0 0 {name=SAN
W=2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 560 0 0 0 {name=l3 sig_type=std_logic lab=CAL}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 0 2 1 {name=SAP
W=2
L=0.35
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
C {devices/lab_pin.sym} 760 0 0 0 {name=l4 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 0 0 0 {name=SMN
W=2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 960 0 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 0 2 1 {name=SMP
W=2
L=0.35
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
C {devices/lab_pin.sym} 1160 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 -70 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -40 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1920 150 0 1 {name=MT[0:2]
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2280 -100 0 0 {name=M2P
W=26
L=2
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 110 0 0 {name=M2NT[0:9]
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 230 0 0 {name=M2NB[0:9]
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
C {devices/lab_wire.sym} 2300 170 0 0 {name=l40 sig_type=std_logic lab=NS_[0:9]}
C {devices/capa.sym} 2400 30 0 0 {name=Cw1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2540 -100 0 0 {name=SC2N
W=2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l9 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/pfet3_01v8.sym} 2740 -100 2 1 {name=SC2P
W=2
L=0.5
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
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l10 sig_type=std_logic lab=CAL}
C {devices/lab_wire.sym} 2840 -160 0 0 {name=l11 sig_type=std_logic lab=CCR}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 -190 0 0 {name=RZ_1
L=85.07
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 -190 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 -230 0 0 {name=l13 sig_type=std_logic lab=CCB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -270 0 0 {name=CC model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 2990 -320 0 0 {name=l14 sig_type=std_logic lab=CCA}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3060 -370 2 1 {name=SC1N
W=2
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3040 -370 0 0 {name=l15 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3260 -370 0 0 {name=SC1P
W=2
L=0.35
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
C {devices/lab_pin.sym} 3240 -370 0 0 {name=l16 sig_type=std_logic lab=CAL}
C {devices/capa.sym} 3480 -290 0 0 {name=Cw4
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3480 -260 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3440 -60 0 0 {name=SLN
W=4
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
C {devices/lab_pin.sym} 3420 -60 0 0 {name=l18 sig_type=std_logic lab=HOLDB}
C {sky130_fd_pr/pfet3_01v8.sym} 3640 -60 2 1 {name=SLP
W=4
L=0.5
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
C {devices/lab_pin.sym} 3620 -60 0 0 {name=l19 sig_type=std_logic lab=HOLD}
C {devices/capa.sym} 3800 -90 0 0 {name=Cw2
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4120 -350 0 1 {name=MDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4340 -350 0 0 {name=MDT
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
C {sky130_fd_pr/nfet3_01v8.sym} 4080 -200 0 0 {name=MDE
W=1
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
C {devices/lab_pin.sym} 4060 -200 0 0 {name=l21 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 4100 -155 0 0 {name=l22 sig_type=std_logic lab=DB1}
C {devices/lab_pin.sym} 4100 -260 0 0 {name=l31 sig_type=std_logic lab=DBIAS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4080 -110 0 0 {name=MDB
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
C {devices/lab_pin.sym} 4060 -110 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4360 -200 0 1 {name=l24 sig_type=std_logic lab=DT}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4220 0 0 0 {name=MDC1
W=8
L=1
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
C {devices/lab_pin.sym} 4200 0 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4500 0 0 1 {name=MDC2
W=8
L=1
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
C {devices/lab_pin.sym} 4520 0 0 1 {name=l26 sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/nfet3_01v8.sym} 4260 150 0 1 {name=MDL1
W=2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4240 60 0 0 {name=l27 sig_type=std_logic lab=DX}
C {sky130_fd_pr/nfet3_01v8.sym} 4460 150 0 0 {name=MDL2
W=2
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4480 60 0 1 {name=l28 sig_type=std_logic lab=DY}
C {sky130_fd_pr/nfet3_01v8.sym} 4680 150 0 0 {name=MDO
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
C {devices/lab_pin.sym} 4660 150 0 0 {name=l29 sig_type=std_logic lab=CALB}
C {sky130_fd_pr/pfet3_01v8.sym} 4920 40 0 0 {name=MI1P
W=1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 4920 150 0 0 {name=MI1N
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
C {devices/lab_wire.sym} 5040 95 0 0 {name=l30 sig_type=std_logic lab=DZ}
C {sky130_fd_pr/pfet3_01v8.sym} 5120 40 0 0 {name=MI2P
W=1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 5120 150 0 0 {name=MI2N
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
C {devices/capa.sym} 5260 125 0 0 {name=Cw5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 5140 -500 6300 -500 {lab=VDD}
N 5260 300 6300 300 {lab=VSS}
N 5480 -500 5480 -410 {lab=VDD}
N 5480 -350 5480 -300 {lab=RG}
N 5480 -300 5480 150 {lab=RG}
N 5440 -380 5440 -300 {lab=RG}
N 5440 -300 5480 -300 {lab=RG}
N 5480 210 5480 300 {lab=VSS}
N 5720 -500 5720 -430 {lab=VDD}
N 5660 -270 5660 -300 {lab=GT}
N 5660 -300 5780 -300 {lab=GT}
N 5780 -300 5780 -270 {lab=GT}
N 5720 -370 5720 -300 {lab=GT}
N 5660 -210 5660 30 {lab=GA}
N 5780 -210 5780 30 {lab=GB}
N 5620 60 5620 0 {lab=GB}
N 5620 0 5780 0 {lab=GB}
N 5820 60 5820 0 {lab=GB}
N 5820 0 5780 0 {lab=GB}
N 5660 90 5660 300 {lab=VSS}
N 5780 90 5780 300 {lab=VSS}
N 5980 -500 5980 -430 {lab=VDD}
N 5980 -370 5980 30 {lab=FLOORB}
N 5980 90 5980 300 {lab=VSS}
N 6180 -500 6180 -430 {lab=VDD}
N 6180 -370 6180 -330 {lab=PU}
N 6180 -270 6180 -230 {lab=PH}
N 6180 -170 6180 -100 {lab=PGATE}
C {sky130_fd_pr/pfet_01v8.sym} 5460 -380 0 0 {name=MGR
W=0.6
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 5480 -380 0 1 {name=l1001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5480 0 3 0 {name=l1002 sig_type=std_logic lab=RG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 180 0 0 {name=MGS
W=2.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5440 180 0 0 {name=l1003 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 5480 180 0 1 {name=l1004 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -400 0 0 {name=MGT
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5680 -400 0 0 {name=l1005 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 5720 -400 0 1 {name=l1006 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5640 -240 0 0 {name=MGA
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5800 -240 0 1 {name=MGB
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5720 -340 3 0 {name=l1007 sig_type=std_logic lab=GT}
C {devices/lab_pin.sym} 5620 -240 0 0 {name=l1008 sig_type=std_logic lab=PGATE}
C {devices/lab_pin.sym} 5820 -240 0 1 {name=l1009 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 5660 -240 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5780 -240 0 0 {name=l1011 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5640 60 0 0 {name=MGL2
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 60 0 1 {name=MGL1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 5660 60 0 1 {name=l1012 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5780 60 0 0 {name=l1013 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5660 -100 3 0 {name=l1014 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 5780 -100 3 0 {name=l1015 sig_type=std_logic lab=GB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5960 -400 0 0 {name=MGU
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5960 60 0 0 {name=MGN
W=0.42
L=1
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
C {devices/lab_pin.sym} 5940 -400 0 0 {name=l1016 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 5940 60 0 0 {name=l1017 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 5980 -400 0 1 {name=l1018 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5980 60 0 1 {name=l1019 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5980 -150 3 0 {name=l1020 sig_type=std_logic lab=FLOORB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 -400 0 0 {name=MPU[9:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 6140 -400 0 0 {name=l1021 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 6180 -400 0 1 {name=l1022 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6160 -200 0 0 {name=MPS
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6180 -350 3 0 {name=l1023 sig_type=std_logic lab=PU}
C {sky130_fd_pr/pfet_01v8.sym} 6160 -300 0 0 {name=MPH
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 6140 -300 0 0 {name=l1029 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 6180 -250 3 0 {name=l1031 sig_type=std_logic lab=PH}
C {devices/lab_pin.sym} 6180 -300 0 1 {name=l1030 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6140 -200 0 0 {name=l1024 sig_type=std_logic lab=FLOORB}
C {devices/lab_pin.sym} 6180 -200 0 1 {name=l1025 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6180 -100 0 1 {name=l1026 sig_type=std_logic lab=PGATE}
C {devices/ipin.sym} 5420 -440 0 0 {name=p17 lab=IBSU sim_pinnumber=17}
C {devices/opin.sym} 6260 -150 0 0 {name=p18 lab=FLOORB sim_pinnumber=18}
C {devices/lab_pin.sym} 5420 -440 0 1 {name=l1027 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 6260 -150 0 0 {name=l1028 sig_type=std_logic lab=FLOORB}
