* bpf_bank: twelve channels on one bias tree, one input and one common mode
.include bpf_slice.spice

* routes between the slices and from bank_ref
* Twelve slices in a row put about 5 mm of metal on each shared line, and each channel's reference
* and kick lines run up to 2.5 mm from bank_ref.
.subckt bank_wires in vcm vcasn vcasp vbuf vnref1 vnref2 vnref3 vnref4 vnref5 vnref6 vnref7 vnref8 vnref9 vnref10 vnref11 vnref12 kick1 kick2 kick3 kick4 kick5 kick6 kick7 kick8 kick9 kick10 kick11 kick12 vss
cin in vss 250f
cvcm vcm vss 250f
ccasn vcasn vss 250f
ccasp vcasp vss 250f
cbuf vbuf vss 250f
cnref1 vnref1 vss 125f
cnref2 vnref2 vss 125f
cnref3 vnref3 vss 125f
cnref4 vnref4 vss 125f
cnref5 vnref5 vss 125f
cnref6 vnref6 vss 125f
cnref7 vnref7 vss 125f
cnref8 vnref8 vss 125f
cnref9 vnref9 vss 125f
cnref10 vnref10 vss 125f
cnref11 vnref11 vss 125f
cnref12 vnref12 vss 125f
ckick1 kick1 vss 125f
ckick2 kick2 vss 125f
ckick3 kick3 vss 125f
ckick4 kick4 vss 125f
ckick5 kick5 vss 125f
ckick6 kick6 vss 125f
ckick7 kick7 vss 125f
ckick8 kick8 vss 125f
ckick9 kick9 vss 125f
ckick10 kick10 vss 125f
ckick11 kick11 vss 125f
ckick12 kick12 vss 125f
.ends bank_wires

.subckt bpf_bank in vcm iref vdd vss
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12
+ f4_1 f3_1 f2_1 f1_1 f0_1 q2_1 q1_1 q0_1
+ f4_2 f3_2 f2_2 f1_2 f0_2 q2_2 q1_2 q0_2
+ f4_3 f3_3 f2_3 f1_3 f0_3 q2_3 q1_3 q0_3
+ f4_4 f3_4 f2_4 f1_4 f0_4 q2_4 q1_4 q0_4
+ f4_5 f3_5 f2_5 f1_5 f0_5 q2_5 q1_5 q0_5
+ f4_6 f3_6 f2_6 f1_6 f0_6 q2_6 q1_6 q0_6
+ f4_7 f3_7 f2_7 f1_7 f0_7 q2_7 q1_7 q0_7
+ f4_8 f3_8 f2_8 f1_8 f0_8 q2_8 q1_8 q0_8
+ f4_9 f3_9 f2_9 f1_9 f0_9 q2_9 q1_9 q0_9
+ f4_10 f3_10 f2_10 f1_10 f0_10 q2_10 q1_10 q0_10
+ f4_11 f3_11 f2_11 f1_11 f0_11 q2_11 q1_11 q0_11
+ f4_12 f3_12 f2_12 f1_12 f0_12 q2_12 q1_12 q0_12
xbias iref vnref vcasn vcasp vbuf kick0 vdd vss bias_tree
xref vbuf vcasp kick1 kick2 kick3 kick4 kick5 kick6 kick7 kick8 kick9 kick10 kick11 kick12
+ vnref1 vnref2 vnref3 vnref4 vnref5 vnref6 vnref7 vnref8 vnref9 vnref10 vnref11 vnref12 vdd vss bank_ref

* channels 1 to 6 on the full capacitor, bp2 and lp2 on bp and lp
xch1 in vcm out1 bp1 lp1 bp1 lp1 vnref1 kick1 vcasn vcasp vbuf f4_1 f3_1 f2_1 f1_1 f0_1 q2_1 q1_1 q0_1 vdd vss bpf_slice
xch2 in vcm out2 bp2 lp2 bp2 lp2 vnref2 kick2 vcasn vcasp vbuf f4_2 f3_2 f2_2 f1_2 f0_2 q2_2 q1_2 q0_2 vdd vss bpf_slice
xch3 in vcm out3 bp3 lp3 bp3 lp3 vnref3 kick3 vcasn vcasp vbuf f4_3 f3_3 f2_3 f1_3 f0_3 q2_3 q1_3 q0_3 vdd vss bpf_slice
xch4 in vcm out4 bp4 lp4 bp4 lp4 vnref4 kick4 vcasn vcasp vbuf f4_4 f3_4 f2_4 f1_4 f0_4 q2_4 q1_4 q0_4 vdd vss bpf_slice
xch5 in vcm out5 bp5 lp5 bp5 lp5 vnref5 kick5 vcasn vcasp vbuf f4_5 f3_5 f2_5 f1_5 f0_5 q2_5 q1_5 q0_5 vdd vss bpf_slice
xch6 in vcm out6 bp6 lp6 bp6 lp6 vnref6 kick6 vcasn vcasp vbuf f4_6 f3_6 f2_6 f1_6 f0_6 q2_6 q1_6 q0_6 vdd vss bpf_slice

* channels 7 to 12 on about half of it, bp2 and lp2 on vss
xch7 in vcm out7 bp7 lp7 vss vss vnref7 kick7 vcasn vcasp vbuf f4_7 f3_7 f2_7 f1_7 f0_7 q2_7 q1_7 q0_7 vdd vss bpf_slice
xch8 in vcm out8 bp8 lp8 vss vss vnref8 kick8 vcasn vcasp vbuf f4_8 f3_8 f2_8 f1_8 f0_8 q2_8 q1_8 q0_8 vdd vss bpf_slice
xch9 in vcm out9 bp9 lp9 vss vss vnref9 kick9 vcasn vcasp vbuf f4_9 f3_9 f2_9 f1_9 f0_9 q2_9 q1_9 q0_9 vdd vss bpf_slice
xch10 in vcm out10 bp10 lp10 vss vss vnref10 kick10 vcasn vcasp vbuf f4_10 f3_10 f2_10 f1_10 f0_10 q2_10 q1_10 q0_10 vdd vss bpf_slice
xch11 in vcm out11 bp11 lp11 vss vss vnref11 kick11 vcasn vcasp vbuf f4_11 f3_11 f2_11 f1_11 f0_11 q2_11 q1_11 q0_11 vdd vss bpf_slice
xch12 in vcm out12 bp12 lp12 vss vss vnref12 kick12 vcasn vcasp vbuf f4_12 f3_12 f2_12 f1_12 f0_12 q2_12 q1_12 q0_12 vdd vss bpf_slice

xwires in vcm vcasn vcasp vbuf vnref1 vnref2 vnref3 vnref4 vnref5 vnref6 vnref7 vnref8 vnref9 vnref10 vnref11 vnref12
+ kick1 kick2 kick3 kick4 kick5 kick6 kick7 kick8 kick9 kick10 kick11 kick12 vss bank_wires
.ends bpf_bank
