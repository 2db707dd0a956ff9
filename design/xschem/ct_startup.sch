v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ct_startup} -400 -1000 0 0 0.6 0.6 {}
T {bias kick} -40 -900 0 0 0.3 0.3 {}
T {replica vbe} 400 -900 0 0 0.3 0.3 {}
T {core sense} 940 -900 0 0 0.3 0.3 {}
T {core flag} 1400 -900 0 0 0.3 0.3 {}
T {core kick} 1960 -900 0 0 0.3 0.3 {}
T {supply divider} 2700 -900 0 0 0.3 0.3 {}
T {vbe and dvbe branches} 3380 -900 0 0 0.3 0.3 {}
T {supply comparator} 4220 -900 0 0 0.3 0.3 {}
T {supply flag} 4760 -900 0 0 0.3 0.3 {}
T {weak pull-up, 0.55 um because
the 0.42 um bin fails at ss} 30 -615 0 0 0.2 0.2 {}
T {in series, about 0.3 uA} 30 -455 0 0 0.2 0.2 {}
T {one IBIAS unit, overpowers
the pull-up once the bias runs} 30 525 0 0 0.2 0.2 {}
T {estimated wiring} 170 640 0 0 0.2 0.2 {}
T {0.3 of MP1, 0.3 uA} 480 -455 0 0 0.2 0.2 {}
T {sits 43 mV below VA
of a running core} 480 340 0 0 0.2 0.2 {}
T {estimated wiring} 570 640 0 0 0.2 0.2 {}
T {mirror load} 740 -440 0 0 0.2 0.2 {}
T {matched to MCL1} 1210 -455 0 0 0.2 0.2 {}
T {replica side} 890 -75 0 0 0.2 0.2 {}
T {core side, CY falls once VA passes VREP.
With no tail current CY floats high,
which reads as a core that is off.} 1010 -75 0 0 0.2 0.2 {}
T {0.25 uA tail} 1050 175 0 0 0.2 0.2 {}
T {inverter} 1910 -455 0 0 0.2 0.2 {}
T {inverter} 1910 -295 0 0 0.2 0.2 {}
T {kit output-stage sizes
hold a low level at low
supply and 85 C} 2140 -455 0 0 0.2 0.2 {}
T {inverter} 2140 -295 0 0 0.2 0.2 {}
T {lifts LOADP so the second
stage releases PGATE,
whatever the trim code} 2370 -615 0 0 0.2 0.2 {}
T {weak pull-down on PGATE
while the core is off} 2370 175 0 0 0.2 0.2 {}
T {0.35/25, about 40 mV
of hysteresis, shorted
once the supply is good} 2540 -760 0 0 0.2 0.2 {}
T {2 um keeps its drop under
a tenth of a unit} 3190 -675 0 0 0.2 0.2 {}
T {unit 0.35/40, about 41 kohm;
6 units above VTAP} 2815 -485 0 0 0.2 0.2 {}
T {30 units below VTAP:
1.52 V rising, 1.48 V
falling at tt} 2815 -215 0 0 0.2 0.2 {}
T {31 units; R1/R2 = 7.75 also
cancels the divider's PTAT
share of the trip point} 3415 -485 0 0 0.2 0.2 {}
T {unit emitter} 3430 -60 0 0 0.2 0.2 {}
T {matched to RA} 3815 -485 0 0 0.2 0.2 {}
T {4 units: a dVBE of 54 mV
sets 0.33 uA at the trip} 3815 -215 0 0 0.2 0.2 {}
T {eight units, each its
own mismatch draw} 3830 90 0 0 0.2 0.2 {}
T {VE2 passes VE1 once the branch current reaches dVBE/RP,
so the trip point depends only on VBE, dVBE and unit ratios.} 2700 380 0 0 0.25 0.25 {}
T {estimated wiring} 3270 660 0 0 0.2 0.2 {}
T {0.5/16 loads keep their
mismatch under half
of the pair's} 3980 -455 0 0 0.2 0.2 {}
T {matched to MSL1} 4530 -455 0 0 0.2 0.2 {}
T {standard nfet, four 8/4
units a side, 0.45 mV sigma} 3960 -75 0 0 0.2 0.2 {}
T {SY rises once
VE2 passes VE1} 4570 -75 0 0 0.2 0.2 {}
T {8 units, about 0.5 uA} 4365 230 0 0 0.2 0.2 {}
T {The tail is a resistor so that the pair runs from the first volt of supply.
An IBIAS tail, switched on at 0.85 V, pulled channel charge out of SY
and lifted it for half a microsecond.} 3960 380 0 0 0.2 0.2 {}
T {lvt stack keeps SUPPLY_LOW
high with the bias off,
about 0.3 uA} 4830 -615 0 0 0.2 0.2 {}
T {50 fF to VDD} 5000 -410 0 0 0.2 0.2 {}
T {closed by SY} 4830 -175 0 0 0.2 0.2 {}
T {one IBIAS unit, three times
the pull-up} 4830 175 0 0 0.2 0.2 {}
T {kit output-stage sizes
hold a low level at low
supply and 85 C} 5250 -455 0 0 0.2 0.2 {}
T {inverter} 5250 -295 0 0 0.2 0.2 {}
T {50 fF to VSS} 5350 -160 0 0 0.2 0.2 {}
T {inverter, drives the
hysteresis switch} 5480 -455 0 0 0.2 0.2 {}
T {inverter} 5480 -295 0 0 0.2 0.2 {}
T {half of MP1, 0.5 uA
from the bias cell} 1610 -595 0 0 0.2 0.2 {}
T {closed by a low CY} 1610 -435 0 0 0.2 0.2 {}
T {weak default pull-down from
VE1, 8 to 170 nA over the
corners; 0.55 um because
the 0.42 um bin fails at ss} 1610 -155 0 0 0.2 0.2 {}
T {50 fF holds CORE_HI
low on a fast ramp} 1820 -140 0 0 0.2 0.2 {}
T {50 fF to VSS holds CORE_OK
T {off at the gate floor, so the
kick stops where the floor does} 2390 330 0 0 0.2 0.2 {}
T {about 200 fF: a fast fall
of the supply reaches VE2
ahead of the divider} 3970 -700 0 0 0.2 0.2 {}
T {lifts SUPPLY_LOW as SY
falls towards the balance
of the pair, long before
MSS lets go} 4930 -560 0 0 0.2 0.2 {}
T {pin protect} 5800 -900 0 0 0.3 0.3 {}
T {0.42/4 on IBSU,
about 0.1 uA} 5900 -700 0 0 0.2 0.2 {}
T {clear DLY while the supply
or the core flag is low} 5880 -40 0 0 0.2 0.2 {}
T {1.25 pF: about 9 us from
RST_N rising to PROTECT
falling at tt} 6220 -160 0 0 0.2 0.2 {}
T {inverter, PROTECT high
holds the pin at VSS} 6450 -560 0 0 0.2 0.2 {}
low where the inverter is
slower than the ramp} 2250 -140 0 0 0.2 0.2 {}
N -400 -800 6640 -800 {lab=VDD}
N -400 800 6640 800 {lab=VSS}
N 20 -800 20 -670 {lab=VDD}
N 20 -610 20 -510 {lab=KS}
N 20 -450 20 470 {lab=KICK}
N 20 530 20 800 {lab=VSS}
N 200 630 200 800 {lab=VSS}
N 470 -800 470 -510 {lab=VDD}
N 470 -450 470 270 {lab=VREP}
N 470 330 470 800 {lab=VSS}
N 600 630 600 800 {lab=VSS}
N 880 -800 880 -510 {lab=VDD}
N 1200 -800 1200 -510 {lab=VDD}
N 920 -480 1160 -480 {lab=CX}
N 920 -480 920 -420 {lab=CX}
N 920 -420 880 -420 {lab=CX}
N 880 -450 880 -130 {lab=CX}
N 1200 -450 1200 -130 {lab=CY}
N 880 -70 880 -20 {lab=CT}
N 880 -20 1200 -20 {lab=CT}
N 1200 -20 1200 -70 {lab=CT}
N 1040 -20 1040 120 {lab=CT}
N 1040 180 1040 800 {lab=VSS}
N 1900 -800 1900 -510 {lab=VDD}
N 1860 -480 1860 -320 {lab=CORE_HI}
N 1900 -450 1900 -350 {lab=KK}
N 1900 -290 1900 800 {lab=VSS}
N 1900 -400 2090 -400 {lab=KK}
N 2130 -800 2130 -510 {lab=VDD}
N 2090 -480 2090 -320 {lab=KK}
N 2130 -450 2130 -350 {lab=CORE_OK}
N 2130 -290 2130 800 {lab=VSS}
N 2130 -400 2300 -400 {lab=CORE_OK}
N 2360 120 2360 50 {lab=PGATE}
N 2360 50 2460 50 {lab=PGATE}
N 2360 -800 2360 -670 {lab=VDD}
N 2360 -610 2360 -560 {lab=LOADP}
N 2360 -560 2440 -560 {lab=LOADP}
N 2800 -800 2800 -730 {lab=VDD}
N 3180 -800 3180 -730 {lab=VDD}
N 2800 -670 2800 -640 {lab=DT1}
N 2800 -640 3180 -640 {lab=DT1}
N 3180 -640 3180 -670 {lab=DT1}
N 2800 -550 2760 -550 {lab=DT1,DU_[5:1]}
N 2800 -490 2760 -490 {lab=DU_[5:1],VTAP}
N 2800 -280 2760 -280 {lab=VTAP,DL_[29:1]}
N 2800 -220 2760 -220 {lab=DL_[29:1],VSS}
N 3400 -550 3360 -550 {lab=VTAP,RA_[30:1]}
N 3400 -490 3360 -490 {lab=RA_[30:1],VE1}
N 3400 -130 3400 -220 {lab=VE1}
N 3400 -70 3400 800 {lab=VSS}
N 3800 -550 3760 -550 {lab=VTAP,RB_[30:1]}
N 3800 -490 3760 -490 {lab=RB_[30:1],VE2}
N 3800 -280 3760 -280 {lab=VE2,RP_[3:1]}
N 3800 -220 3760 -220 {lab=RP_[3:1],VE8}
N 3800 20 3800 -60 {lab=VE8}
N 3800 80 3800 800 {lab=VSS}
N 3250 630 3250 800 {lab=VSS}
N 3550 630 3550 800 {lab=VSS}
N 3600 630 3600 800 {lab=VSS}
N 4180 -800 4180 -510 {lab=VDD}
N 4520 -800 4520 -510 {lab=VDD}
N 4220 -480 4480 -480 {lab=SX}
N 4220 -480 4220 -420 {lab=SX}
N 4220 -420 4180 -420 {lab=SX}
N 4180 -450 4180 -130 {lab=SX}
N 4520 -450 4520 -130 {lab=SY}
N 4180 -70 4180 -20 {lab=ST}
N 4180 -20 4520 -20 {lab=ST}
N 4520 -20 4520 -70 {lab=ST}
N 4350 -20 4350 80 {lab=ST}
N 4350 170 4310 170 {lab=ST,RT_[7:1]}
N 4350 230 4310 230 {lab=RT_[7:1],VSS}
N 4520 -300 4740 -300 {lab=SY}
N 4740 -300 4740 -200 {lab=SY}
N 4740 -200 4780 -200 {lab=SY}
N 4820 -670 4780 -670 {lab=VDD,SU_[2:1]}
N 4820 -610 4780 -610 {lab=SU_[2:1],SUPPLY_LOW}
N 4820 -230 4820 -320 {lab=SUPPLY_LOW}
N 4820 -320 5200 -320 {lab=SUPPLY_LOW}
N 4820 -170 4820 120 {lab=SD}
N 4820 180 4820 800 {lab=VSS}
N 4980 -800 4980 -480 {lab=VDD}
N 4980 -420 4980 -320 {lab=SUPPLY_LOW}
N 5240 -800 5240 -510 {lab=VDD}
N 5200 -480 5200 -320 {lab=SUPPLY_LOW}
N 5240 -450 5240 -350 {lab=SUPPLY_OK}
N 5240 -290 5240 800 {lab=VSS}
N 5240 -400 5430 -400 {lab=SUPPLY_OK}
N 5330 -400 5330 -230 {lab=SUPPLY_OK}
N 5330 -170 5330 800 {lab=VSS}
N 5470 -800 5470 -510 {lab=VDD}
N 5430 -480 5430 -320 {lab=SUPPLY_OK}
N 5470 -450 5470 -350 {lab=SUPPLY_OKB}
N 5470 -290 5470 800 {lab=VSS}
N 5470 -400 5560 -400 {lab=SUPPLY_OKB}
N 1200 -300 1520 -300 {lab=CY}
N 1520 -300 1520 -480 {lab=CY}
N 1520 -480 1560 -480 {lab=CY}
N 1600 -800 1600 -670 {lab=VDD}
N 1600 -610 1600 -510 {lab=CP}
N 1600 -450 1600 -230 {lab=CORE_HI}
N 1600 -170 1600 800 {lab=VSS}
N 1600 -320 1860 -320 {lab=CORE_HI}
N 1800 -320 1800 -230 {lab=CORE_HI}
N 1800 -170 1800 800 {lab=VSS}
N 2230 -400 2230 -230 {lab=CORE_OK}
N 2230 -170 2230 800 {lab=VSS}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 800 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 6700 -200 0 0 {name=p3 lab=PGATE}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=VA}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=IBSU}
C {devices/iopin.sym} 6700 -160 0 0 {name=p7 lab=LOADP}
C {devices/opin.sym} 6700 -120 0 0 {name=p8 lab=KICK}
C {devices/opin.sym} 6700 -80 0 0 {name=p9 lab=SUPPLY_OK}
C {devices/opin.sym} 6700 -40 0 0 {name=p10 lab=CORE_OK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MS2
W=0.55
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
C {devices/lab_pin.sym} -20 -640 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -640 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MS3
W=0.55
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
C {devices/lab_pin.sym} -20 -480 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -560 0 0 {name=l5 sig_type=std_logic lab=KS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MS1
W=10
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
C {devices/lab_pin.sym} -20 500 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cw2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 1 0 {name=l9 sig_type=std_logic lab=KICK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -480 0 0 {name=MR
W=1.2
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
C {devices/lab_pin.sym} 430 -480 0 0 {name=l10 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 470 -480 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 0 0 0 {name=l12 sig_type=std_logic lab=VREP}
C {sky130_fd_pr/pnp_05v5.sym} 450 300 0 0 {name=QR
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 430 300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=Cw3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 570 1 0 {name=l14 sig_type=std_logic lab=VREP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -480 0 1 {name=MCL1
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
C {devices/lab_pin.sym} 880 -480 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -480 0 0 {name=MCL2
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
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l17 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l18 sig_type=std_logic lab=CY}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -100 0 0 {name=MC1
W=4
L=1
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
C {devices/lab_pin.sym} 840 -100 0 0 {name=l19 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 880 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -100 0 1 {name=MC2
W=4
L=1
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
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l21 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -20 3 0 {name=l23 sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 150 0 0 {name=MCT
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
C {devices/lab_pin.sym} 1000 150 0 0 {name=l24 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -480 0 0 {name=MIC1P
W=1
L=0.15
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
C {devices/lab_pin.sym} 1900 -480 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -320 0 0 {name=MIC1N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 1900 -320 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2110 -480 0 0 {name=MIC2P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2130 -480 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2110 -320 0 0 {name=MIC2N
W=0.65
L=0.15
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
C {devices/lab_pin.sym} 2130 -320 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 150 0 0 {name=MK1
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 50 0 1 {name=l42 sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -640 0 0 {name=MK2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -640 0 0 {name=l43 sig_type=std_logic lab=CORE_OK}
C {devices/lab_pin.sym} 2360 -640 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2440 -560 0 1 {name=l45 sig_type=std_logic lab=LOADP}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -700 0 0 {name=RDH
L=25
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -700 0 0 {name=MHY
W=2
L=0.15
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
C {devices/lab_pin.sym} 3140 -700 0 0 {name=l47 sig_type=std_logic lab=SUPPLY_OKB}
C {devices/lab_pin.sym} 3180 -700 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2990 -640 3 0 {name=l49 sig_type=std_logic lab=DT1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -520 0 0 {name=RDU[5:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2760 -550 0 0 {name=l50 sig_type=std_logic lab=DT1,DU_[5:1]}
C {devices/lab_pin.sym} 2760 -490 0 0 {name=l51 sig_type=std_logic lab=DU_[5:1],VTAP}
C {devices/lab_pin.sym} 2780 -520 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -250 0 0 {name=RDL[29:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2760 -280 0 0 {name=l53 sig_type=std_logic lab=VTAP,DL_[29:1]}
C {devices/lab_pin.sym} 2760 -220 0 0 {name=l54 sig_type=std_logic lab=DL_[29:1],VSS}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3250 600 0 0 {name=Cw1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3250 570 1 0 {name=l56 sig_type=std_logic lab=VTAP}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 -520 0 0 {name=RA[30:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3360 -550 0 0 {name=l57 sig_type=std_logic lab=VTAP,RA_[30:1]}
C {devices/lab_pin.sym} 3360 -490 0 0 {name=l58 sig_type=std_logic lab=RA_[30:1],VE1}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 3380 -100 0 0 {name=QA
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3360 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 -220 0 0 {name=l61 sig_type=std_logic lab=VE1}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -520 0 0 {name=RB[30:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3760 -550 0 0 {name=l62 sig_type=std_logic lab=VTAP,RB_[30:1]}
C {devices/lab_pin.sym} 3760 -490 0 0 {name=l63 sig_type=std_logic lab=RB_[30:1],VE2}
C {devices/lab_pin.sym} 3780 -520 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3800 -250 0 0 {name=RP[3:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3760 -280 0 0 {name=l65 sig_type=std_logic lab=VE2,RP_[3:1]}
C {devices/lab_pin.sym} 3760 -220 0 0 {name=l66 sig_type=std_logic lab=RP_[3:1],VE8}
C {devices/lab_pin.sym} 3780 -250 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 3780 50 0 0 {name=QB[7:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3760 50 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 -60 0 0 {name=l69 sig_type=std_logic lab=VE8}
C {devices/capa.sym} 3550 600 0 0 {name=Cw4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3550 570 1 0 {name=l70 sig_type=std_logic lab=VE1}
C {devices/capa.sym} 3600 600 0 0 {name=Cw5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 570 1 0 {name=l71 sig_type=std_logic lab=VE2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -480 0 1 {name=MSL1
W=0.5
L=16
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
C {devices/lab_pin.sym} 4180 -480 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -480 0 0 {name=MSL2
W=0.5
L=16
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
C {devices/lab_pin.sym} 4520 -480 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -250 0 0 {name=l74 sig_type=std_logic lab=SX}
C {devices/lab_pin.sym} 4520 -250 0 1 {name=l75 sig_type=std_logic lab=SY}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -100 0 0 {name=MSA[3:0]
W=8
L=4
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
C {devices/lab_pin.sym} 4140 -100 0 0 {name=l76 sig_type=std_logic lab=VE2}
C {devices/lab_pin.sym} 4180 -100 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4540 -100 0 1 {name=MSB[3:0]
W=8
L=4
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
C {devices/lab_pin.sym} 4560 -100 0 1 {name=l78 sig_type=std_logic lab=VE1}
C {devices/lab_pin.sym} 4520 -100 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4350 80 3 0 {name=l80 sig_type=std_logic lab=ST}
C {sky130_fd_pr/res_high_po_0p35.sym} 4350 200 0 0 {name=RT[7:0]
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4310 170 0 0 {name=l81 sig_type=std_logic lab=ST,RT_[7:1]}
C {devices/lab_pin.sym} 4310 230 0 0 {name=l82 sig_type=std_logic lab=RT_[7:1],VSS}
C {devices/lab_pin.sym} 4330 200 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -640 0 0 {name=MSU[2:0]
W=0.42
L=20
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
C {devices/lab_pin.sym} 4780 -670 0 0 {name=l84 sig_type=std_logic lab=VDD,SU_[2:1]}
C {devices/lab_pin.sym} 4780 -610 0 0 {name=l85 sig_type=std_logic lab=SU_[2:1],SUPPLY_LOW}
C {devices/lab_pin.sym} 4780 -640 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4820 -640 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4980 -450 0 0 {name=CSL model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -200 0 0 {name=MSS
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
C {devices/lab_pin.sym} 4820 -200 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4900 -320 3 0 {name=l89 sig_type=std_logic lab=SUPPLY_LOW}
C {devices/lab_pin.sym} 4820 -20 0 0 {name=l90 sig_type=std_logic lab=SD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 150 0 0 {name=MSD
W=10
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
C {devices/lab_pin.sym} 4780 150 0 0 {name=l91 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 4820 150 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5220 -480 0 0 {name=MIS1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 5240 -480 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5220 -320 0 0 {name=MIS1N
W=0.65
L=0.15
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
C {devices/lab_pin.sym} 5240 -320 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5380 -400 1 0 {name=l95 sig_type=std_logic lab=SUPPLY_OK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5330 -200 0 0 {name=CSO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5450 -480 0 0 {name=MIS2P
W=1
L=0.15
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
C {devices/lab_pin.sym} 5470 -480 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5450 -320 0 0 {name=MIS2N
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 5470 -320 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5560 -400 0 1 {name=l98 sig_type=std_logic lab=SUPPLY_OKB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -640 0 0 {name=MCP
W=2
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
C {devices/lab_pin.sym} 1560 -640 0 0 {name=l29 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 1600 -640 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -560 0 1 {name=l31 sig_type=std_logic lab=CP}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -480 0 0 {name=MCS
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1600 -480 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -200 0 0 {name=MCD
W=0.55
L=20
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
C {devices/lab_pin.sym} 1560 -200 0 0 {name=l33 sig_type=std_logic lab=VE1}
C {devices/lab_pin.sym} 1600 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -320 3 0 {name=l37 sig_type=std_logic lab=CORE_HI}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=CCL model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -400 1 0 {name=l40 sig_type=std_logic lab=KK}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l99 sig_type=std_logic lab=CORE_OK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2230 -200 0 0 {name=CCO model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l100 sig_type=std_logic lab=KK}
N 2360 180 2360 270 {lab=KF}
N 2360 330 2360 800 {lab=VSS}
N 3950 -800 3950 -650 {lab=VDD}
N 4900 -800 4900 -590 {lab=VDD}
N 4900 -530 4900 -320 {lab=SUPPLY_LOW}
N 5870 -800 5870 -670 {lab=VDD}
N 5870 -610 5870 -300 {lab=DLY}
N 5870 -300 5870 -130 {lab=DLY}
N 5870 -300 6070 -300 {lab=DLY}
N 6070 -300 6070 -130 {lab=DLY}
N 5870 -70 5870 800 {lab=VSS}
N 6070 -70 6070 800 {lab=VSS}
N 6070 -300 6200 -300 {lab=DLY}
N 6200 -300 6200 -230 {lab=DLY}
N 6200 -170 6200 800 {lab=VSS}
N 6420 -800 6420 -510 {lab=VDD}
N 6380 -480 6380 -400 {lab=DLY}
N 6380 -400 6380 -320 {lab=DLY}
N 6420 -450 6420 -400 {lab=PROTECT}
N 6420 -400 6420 -350 {lab=PROTECT}
N 6420 -400 6560 -400 {lab=PROTECT}
N 6420 -290 6420 800 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 300 0 0 {name=MKF
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 2360 230 3 0 {name=l1001 sig_type=std_logic lab=KF}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l1002 sig_type=std_logic lab=FLOORB}
C {devices/lab_pin.sym} 2360 300 0 1 {name=l1003 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -620 0 0 {name=CFF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3950 -590 3 0 {name=l1004 sig_type=std_logic lab=VE2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 -560 0 0 {name=MSF
W=1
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
C {devices/lab_pin.sym} 4860 -560 0 0 {name=l1005 sig_type=std_logic lab=SY}
C {devices/lab_pin.sym} 4900 -560 0 1 {name=l1006 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5850 -640 0 0 {name=MPC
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
C {devices/lab_pin.sym} 5830 -640 0 0 {name=l1007 sig_type=std_logic lab=IBSU}
C {devices/lab_pin.sym} 5870 -640 0 1 {name=l1008 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5850 -100 0 0 {name=MPS
W=0.42
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 6050 -100 0 0 {name=MPK
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 5970 -300 3 0 {name=l1009 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 5830 -100 0 0 {name=l1010 sig_type=std_logic lab=SUPPLY_OKB}
C {devices/lab_pin.sym} 6030 -100 0 0 {name=l1011 sig_type=std_logic lab=KK}
C {devices/lab_pin.sym} 5870 -100 0 1 {name=l1012 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6070 -100 0 1 {name=l1013 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 -200 0 0 {name=CPD model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -480 0 0 {name=MPIP
W=1
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 6400 -320 0 0 {name=MPIN
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 6380 -400 0 0 {name=l1014 sig_type=std_logic lab=DLY}
C {devices/lab_pin.sym} 6560 -400 0 1 {name=l1015 sig_type=std_logic lab=PROTECT}
C {devices/lab_pin.sym} 6420 -480 0 1 {name=l1016 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6420 -320 0 1 {name=l1017 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 6700 0 0 0 {name=p11 lab=PROTECT}
C {devices/ipin.sym} -400 -80 0 0 {name=p12 lab=FLOORB}
