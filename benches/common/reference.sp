* reference environment of the block benches, wired as in rhotrim_core

* Bias, reference drive, ladder, trim string and replicas. Each of the three supply ports feeds
* its own part, so that a bench can read the current of each.
.subckt reference_environment vdda_bias vdda_drive vdda_replica vssa en enb vref pbias pf nt
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18
xbias vdda_bias vssa en enb pbias pf nt boost boost_b bias
xdrive vdda_drive vssa en enb vref l24 f16 f0 pf nt pbias boost boost_b ref_drive
xladder vssa en l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 vref l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 ladder
xstring vdda_drive vssa f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 boost boost_b trim_string
xreplica1 vdda_replica vssa vref f8 f8 pf follower
xreplica2 vdda_replica vssa vref f8 f8 pf follower
xreplica3 vdda_replica vssa vref f8 f8 pf follower
.ends reference_environment

* The rest of the macro's load on the bias lines, for benches without slices: the 14 followers of
* the seven slices on PF, and the seven preamp tails on NT with their drains near working level.
.subckt bias_line_loads vdda vssa vref pf nt
xfollow1 vdda vssa vref out1 out1 pf follower
xfollow2 vdda vssa vref out2 out2 pf follower
xfollow3 vdda vssa vref out3 out3 pf follower
xfollow4 vdda vssa vref out4 out4 pf follower
xfollow5 vdda vssa vref out5 out5 pf follower
xfollow6 vdda vssa vref out6 out6 pf follower
xfollow7 vdda vssa vref out7 out7 pf follower
xfollow8 vdda vssa vref out8 out8 pf follower
xfollow9 vdda vssa vref out9 out9 pf follower
xfollow10 vdda vssa vref out10 out10 pf follower
xfollow11 vdda vssa vref out11 out11 pf follower
xfollow12 vdda vssa vref out12 out12 pf follower
xfollow13 vdda vssa vref out13 out13 pf follower
xfollow14 vdda vssa vref out14 out14 pf follower
vtail tail vssa 0.3
xtail1 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail2 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail3 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail4 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail5 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail6 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xtail7 tail nt vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends bias_line_loads
