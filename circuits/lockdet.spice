* lockdet: lock detector (header: see the end of development; figures below)
.param ld_wcc=3.25u ld_lg1=41u ld_lg2=17u ld_wpr=0.5u ld_lrw=13.5u ld_lrbb=23u ld_wn=0.6u ld_wp=1.5u ld_wt=2u ld_wi=1.5u ld_li=0.2u
.subckt lockdet vdd vss inp inn trk trkb pls plsb en clk ld_hi ld_lo
xfe vdd vss inp inn trk trkb pls en qh ql lockdet_fe
* capture at the end of the hold (trk rising), then retime into clk
xfh1 rh rhb trk qh vdd vdd vss sg13g2_dfrbp_1
xfl1 rl rlb trk ql vdd vdd vss sg13g2_dfrbp_1
xfh2 sh shb clk rh vdd vdd vss sg13g2_dfrbp_1
xfl2 sl slb clk rl vdd vdd vss sg13g2_dfrbp_1
* outputs: 1 when the read says so or when en = 0
xoh ld_hi shb en vdd vss sg13g2_nand2_1
xol ld_lo slb en vdd vss sg13g2_nand2_1
.ends lockdet

* the front end: replica track-and-hold, two comparators, their set-reset latches (qh, ql)
.subckt lockdet_fe vdd vss inp inn trk trkb pls en qh ql
* replica coupling from the tank
xccp inp sp cap_cmim w={ld_wcc} l={ld_wcc}
xccn inn sn cap_cmim w={ld_wcc} l={ld_wcc}
* bias of the sampled side: divider vdd - rv1 - vcm - rv2 - vss, decoupled
xrv1 vdd vcm vss rhigh w=0.5u l=22u b=0
xrv2 vcm vss vss rhigh w=0.5u l=58u b=0
xcvc vcm vss cap_cmim w=12u l=12u
xrbp sp vcm vss rhigh w=0.5u l={ld_lrbb} b=0
xrbn sn vcm vss rhigh w=0.5u l={ld_lrbb} b=0
* window reference: th = vcm + iw x rw, tl = vcm - iw x rw; iw from a pmos at a vdd-ratioed gate
xrg1 vdd g vss rhigh w=0.5u l={ld_lg1} b=0
xrg2 g vss vss rhigh w=0.5u l={ld_lg2} b=0
xcg g vss cap_cmim w=5u l=5u
xmpr nr g vdd vdd sg13_lv_pmos w={ld_wpr} l=1u ng=1
xmnd nr nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmns tl nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmns2 pd nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmps th pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrw1 th vcm vss rppd w=0.5u l={ld_lrw} b=0
xrw2 vcm tl vss rppd w=0.5u l={ld_lrw} b=0
xcth th vss cap_cmim w=8u l=8u
xctl tl vss cap_cmim w=8u l=8u
* replica track-and-hold, two channels from sp/sn (a: comparator hi, b: comparator lo), so that
* neither comparator kicks the other's hold nodes; each tracks while trk = 1
xtnpa sp trk hpa vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xtppa sp trkb hpa vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xtnna sn trk hna vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xtpna sn trkb hna vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xtnpb sp trk hpb vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xtppb sp trkb hpb vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xtnnb sn trk hnb vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xtpnb sn trkb hnb vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
* feed-through cancellation: the same devices, always off, from the opposite side
xfnpa sn vss hpa vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xfppa sn vdd hpa vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xfnna sp vss hna vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xfpna sp vdd hna vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xfnpb sn vss hpb vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xfppb sn vdd hpb vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
xfnnb sp vss hnb vss sg13_lv_nmos w={ld_wn} l=0.13u ng=1
xfpnb sp vdd hnb vdd sg13_lv_pmos w={ld_wp} l=0.13u ng=1
* comparator clock: pls gated by en
xck ck pls en vdd vss sg13g2_and2_1
* comparator hi: hpa - hna > th - tl ; comparator lo: hnb - hpb > th - tl
xch vdd vss ck hpa tl hna th ahi bhi sarm
xcl vdd vss ck hnb tl hpb th alo blo sarm
* set-reset latches (nand): q = 1 after a = 0
xsh1 qh ahi qhb vdd vss sg13g2_nand2_1
xsh2 qhb bhi qh vdd vss sg13g2_nand2_1
xsl1 ql alo qlb vdd vss sg13g2_nand2_1
xsl2 qlb blo ql vdd vss sg13g2_nand2_1
.ends lockdet_fe

* StrongARM latch with two input pairs: a falls (b stays high) when v(i1) + v(i2) > v(i3) + v(i4)
.subckt sarm vdd vss ck i1 i2 i3 i4 a b
xt t ck vss vss sg13_lv_nmos w={ld_wt} l=0.13u ng=1
xm1 da i1 t vss sg13_lv_nmos w={ld_wi} l={ld_li} ng=1
xm2 da i2 t vss sg13_lv_nmos w={ld_wi} l={ld_li} ng=1
xm3 db i3 t vss sg13_lv_nmos w={ld_wi} l={ld_li} ng=1
xm4 db i4 t vss sg13_lv_nmos w={ld_wi} l={ld_li} ng=1
xn5 a b da vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 b a db vss sg13_lv_nmos w=1u l=0.13u ng=1
xp7 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp8 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 a ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 da ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 db ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends sarm
