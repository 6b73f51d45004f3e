* gustel_buffer: source followers from the resonator to the mixer input
.subckt gustel_buffer lp ln outp outn bn_buf pd vdd vss

* pd-gated headers
* 0.25u long to hold the off leakage near 25 nA a side at fast_hot, and the
* follower still keeps about 0.3 V of margin over the 95 mV drop
xheaderp drainp pd vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
xheadern drainn pd vdd vdd sg13_lv_pmos w=48u l=0.25u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* followers
* 40u at 1 mA sets the outputs near 0.5 V with lp/ln at vdd
xfollowp drainp lp outp vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xfollown drainn ln outn vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* sinks
* 10 uA/um line, 1 mA
xsinkp outp bn_buf vss vss sg13_lv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
xsinkn outn bn_buf vss vss sg13_lv_nmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
.ends gustel_buffer
