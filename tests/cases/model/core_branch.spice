* made-up test input: the small ct_core with a branch of its own, a third pnp on a mirror and a string
.subckt ct_core VDD VSS PGATE VA VB VOUT
XM1a VA PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=20 ad='int((nf+1)/2) * W/nf * 0.29'
XM1b VDD PGATE VA VDD sky130_fd_pr__pfet_01v8 W=40 L=20
XM2 VB PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20
XM3 VOUT PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=79.4
+ L=20
XM4 VX PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=20
XMD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=20
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSS VSS ve sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSS VSS VE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS VX sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1a n1 VB VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR1b n2 n1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR1c VE n2 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR3a VA VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR3b VSS VB VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR2a VOUT m1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR2b m1 VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR4a VX c1 VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XR4b c1 VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
XRD VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=17.37
.ends
