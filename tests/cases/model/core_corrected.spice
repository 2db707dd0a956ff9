* made-up test input: the small ct_core with the second-order correction, one copy drawn reversed and a dummy
.subckt ct_core VDD VSS PGATE VA VB VOUT
XM1a VA PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=20
XM1b VDD PGATE VA VDD sky130_fd_pr__pfet_01v8 W=40 L=20
XM2 VB PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20
XM3 VOUT PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=79.4 L=20
XMQ VQ PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=21.32 L=20
XMBP BIAS PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20
XMDUM VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3a VSS VSS VQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3b VSS VSS VQ sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1a n1 VB VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR1b n2 n1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR1c VE n2 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR3a VA VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR3b VSS VB VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR2a VOUT m1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR2b m1 VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR4a VC c1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR4b c1 c2 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR4c c2 VQ VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XMFA CGATE VA TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=10
XMFC LOAD VC TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=10
XMFL LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10
XMFO CGATE LOAD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10
XMBN BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20
XMFB TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20
XMFT TAIL SINK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20
XMCa VC CGATE VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10
XMCb VDD CGATE VC VDD sky130_fd_pr__pfet_01v8 W=10 L=10
XMD SINK CGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=10
XMN0 SINK SINK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20
XMNA VA SINK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20
XMNB VB SINK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20
XMNQ VQ SINK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20
.ends
