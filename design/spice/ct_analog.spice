.subckt ct_analog VDD VSS VREF HOLD_IN CAL_IN TRIM4_IN TRIM3_IN TRIM2_IN TRIM1_IN TRIM0_IN CMP_OUT RST_N
xsplit VDD VSS VREF HOLD_IN CAL_IN TRIM4_IN TRIM3_IN TRIM2_IN TRIM1_IN TRIM0_IN CMP_OUT RST_N PGATE PGATE
+ ct_analog_split
.ends ct_analog

* the loop bench opens PGATE between the amplifier and the rest
.subckt ct_analog_split VDD VSS VREF HOLD_IN CAL_IN TRIM4_IN TRIM3_IN TRIM2_IN TRIM1_IN TRIM0_IN CMP_OUT RST_N
+ PGATE_AMP PGATE
xcore VDD VSS PGATE VA VB VOUT ct_core
xamp VDD VSS VA VB PGATE_AMP OUT LOADP LOADM KICK IBIAS IBSU HOLD HOLDB CAL CALB CMP FLOORB ct_amp
xdac VDD VSS PGATE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL LOADP LOADM ct_trim_dac
xstartup VDD VSS PGATE VA IBIAS IBSU LOADP KICK SUPPLY_OK CORE_OK PROTECT FLOORB ct_startup
xfilter VOUT VREF VSS PROTECT ct_filter

* control lines
xbhold HOLD_IN VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xihold HOLD_IN VSS VSS VDD VDD HOLDB sky130_fd_sc_hd__inv_2
xbcal CAL_IN VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xical CAL_IN VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2
xbtrim4 TRIM4_IN VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xbtrim3 TRIM3_IN VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xbtrim2 TRIM2_IN VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xbtrim1 TRIM1_IN VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xbtrim0 TRIM0_IN VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1

* status lines to the SAR
xbcmp CMP VSS VSS VDD VDD CMP_OUT sky130_fd_sc_hd__buf_1
xreset SUPPLY_OK CORE_OK VSS VSS VDD VDD RST_N sky130_fd_sc_hd__and2_1

* estimated wiring of the control lines
cwhold HOLD VSS 15f
cwholdb HOLDB VSS 15f
cwcal CAL VSS 15f
cwcalb CALB VSS 15f
.ends ct_analog_split
