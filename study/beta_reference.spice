* Beta-multiplier current reference, weak inversion, res_xhigh_po resistor
* written by python3 study/bias_range.py (reference_netlist); run the study rather than edit this file
.subckt beta_reference vdd vss vpw vnw body_factor=1
XM1U1 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U2 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U3 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U4 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U5 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U6 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U7 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1U8 nn nn vss vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U1 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U2 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U3 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U4 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U5 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U6 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U7 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U8 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U9 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U10 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U11 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U12 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U13 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U14 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U15 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U16 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U17 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U18 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U19 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U20 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U21 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U22 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U23 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U24 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U25 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U26 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U27 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U28 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U29 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U30 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U31 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2U32 np nn r0 vpw sky130_fd_pr__nfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U1 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U2 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U3 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U4 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U5 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1U6 np np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U1 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U2 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U3 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U4 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U5 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP2U6 nn np vdd vnw sky130_fd_pr__pfet_01v8_lvt W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR1 r0 r1 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
XR10 r9 vss vss sky130_fd_pr__res_xhigh_po_0p35 l={0.0592+89.1408*body_factor}
.ends beta_reference
