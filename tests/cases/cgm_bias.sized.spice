* cgm_bias: I0 = 1.45e-07 A at 27 C; RB = 1.28432e+06 ohm; Cc = 1.457e-13 F
.subckt cgm_bias vdd vss ibn ibp
* constant-gm core: Q14 (diode) and Q15 (4 columns, own n-well = s15), RB in Q15's source
xq14 a a vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xq15_1 b a s15 s15 sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xq15_2 b a s15 s15 sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xq15_3 b a s15 s15 sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xq15_4 b a s15 s15 sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xrb_1 vdd rb_1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_2 rb_1 rb_2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_3 rb_2 rb_3 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_4 rb_3 rb_4 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_5 rb_4 rb_5 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_6 rb_5 rb_6 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
xrb_7 rb_6 s15 vss sky130_fd_pr__res_xhigh_po w=0.5 l=39.575
* Q12/Q13: nMOS mirror under the pair, gates driven by the amplifier
xq12_s1 a vn q12_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xq12_s2 q12_n1 vn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xq13_s1 b vn q13_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xq13_s2 q13_n1 vn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
* auxiliary amplifier: pMOS pair (+ b, - a), nMOS mirror load, output vn; Miller Cc vn-b and its
* twin vn-a: both drains follow vdd, so vdd ripple pushes equal currents into Q14 and Q15 (the
* loop keeps their ratio) instead of unbalancing the pair through one Cc
xa_t_s1 tail a a_t_n1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s2 a_t_n1 a a_t_n2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s3 a_t_n2 a a_t_n3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s4 a_t_n3 a a_t_n4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s5 a_t_n4 a a_t_n5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s6 a_t_n5 a a_t_n6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s7 a_t_n6 a a_t_n7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s8 a_t_n7 a a_t_n8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s9 a_t_n8 a a_t_n9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s10 a_t_n9 a a_t_n10 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s11 a_t_n10 a a_t_n11 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s12 a_t_n11 a a_t_n12 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_t_s13 a_t_n12 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xa_p1_1 d1 b tail tail sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
xa_p1_2 d1 b tail tail sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
xa_p2_1 vn a tail tail sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
xa_p2_2 vn a tail tail sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
xa_n1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.0
xa_n2 vn d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.0
xcc vn b sky130_fd_pr__cap_mim_m3_1 w=8.385 l=8.385
xcca vn a sky130_fd_pr__cap_mim_m3_1 w=8.385 l=8.385
* start-up (000:101): Q8 ties s to vn while a-vn > Vt (zero-current state), Q9 pulls s high once running
xq8 s a vn vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
xq9 s a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xqs vn s vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1.0
* cascode biases: Vcn = nMOS diode stack fed from a; Vcp = pMOS diode stack drained by a copy of
* the Vcn stack (gate vcn), so neither bias branch loads vn
xbps_s1 vcn a bps_n1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbps_s2 bps_n1 a bps_n2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbps_s3 bps_n2 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbnd_s1 vcn vcn bnd_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s2 bnd_n1 vcn bnd_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s3 bnd_n2 vcn bnd_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s4 bnd_n3 vcn bnd_n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s5 bnd_n4 vcn bnd_n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s6 bnd_n5 vcn bnd_n6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s7 bnd_n6 vcn bnd_n7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s8 bnd_n7 vcn bnd_n8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbnd_s9 bnd_n8 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s1 vcp vcn bns_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s2 bns_n1 vcn bns_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s3 bns_n2 vcn bns_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s4 bns_n3 vcn bns_n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s5 bns_n4 vcn bns_n5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s6 bns_n5 vcn bns_n6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s7 bns_n6 vcn bns_n7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s8 bns_n7 vcn bns_n8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbns_s9 bns_n8 vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20.0
xbpd_s1 vcp vcp bpd_n1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbpd_s2 bpd_n1 vcp bpd_n2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbpd_s3 bpd_n2 vcp bpd_n3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbpd_s4 bpd_n3 vcp bpd_n4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbpd_s5 bpd_n4 vcp bpd_n5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
xbpd_s6 bpd_n5 vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20.0
* pMOS cascoded output (ibp) and the wide-swing nMOS cascoded output (ibn) fed from a copy of Q14;
* the pMOS cascodes sit in their own n-wells tied to their sources (no body effect on Vcp's target)
xop po a vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xopc ibp vcp po po sky130_fd_pr__pfet_01v8 w=0.5 l=1.0
xpn pn a vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20.0
xpnc nref vcp pn pn sky130_fd_pr__pfet_01v8 w=0.5 l=1.0
xnrc nref vcn nr vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
xnr_s1 nr nref nr_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xnr_s2 nr_n1 nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xonc ibn vcn no vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
xon_s1 no nref on_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
xon_s2 on_n1 nref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20.0
.ends cgm_bias
