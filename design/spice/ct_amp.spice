.subckt ct_amp VDD VSS VA VB PGATE OUT LOADP LOADM KICK IBIAS IBSU HOLD HOLDB CAL CALB CMP FLOORB
xinput VDD VSS INP INM TAIL LOADP LOADM ct_amp_input
xoutput VDD VSS TAIL LOADP OUT PGATE VA VB INP INM IBIAS HOLD HOLDB CAL CALB CMP IBSU FLOORB ct_amp_output
xbias VDD VSS KICK IBIAS IBSU ct_amp_bias
.ends ct_amp
