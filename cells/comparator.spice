* comparator: q and the threshold sampled on capacitors ahead of one StrongARM pair, set-reset hold
.subckt comparator vdd vss inp inn refp refn strobe outp outn

* While strobe is low the gates sit at vdd, the q plates (two units) track inp or inn and the
* tap plate (one unit) tracks the opposite tap. For the decision the q plate of gate_p is
* shorted to the q plate of gate_n and the two tap plates likewise, which leaves
* gate_p - gate_n = alpha((refp - refn)/2 - (inp - inn)) whatever the common mode of q or of
* the taps. No plate goes to a rail, so q and the taps get back at the reset what they gave.
* refp must be the upper tap.

* Order at the strobe rise: the gates float, the plates open (release, then release_b), kick
* takes the floating gates and plates down together, and evaluate then shorts the plates and
* starts the tail. The latch leaves reset with release, but nothing drives it before the tail.
* At the strobe fall the gates go back to vdd, evaluate falls at once with strobe_b, and the
* plates rejoin q and the taps only when the slow fall of release reaches them.
Xinv_p strobe_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
Xinv_n strobe_b strobe vss vss sg13_lv_nmos w=0.15u l=1u
* slow fall, so the plates rejoin after the gates are back at vdd
Xrelease_p release strobe_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xrelease_n release strobe_b vss vss sg13_lv_nmos w=0.15u l=4u
* strong fall, weak rise: the NMOS plate switches open early and close last
Xrelease_b_p release_b release vdd vdd sg13_lv_pmos w=0.3u l=1u
Xrelease_b_n release_b release vss vss sg13_lv_nmos w=1u l=0.13u
* The kick rises over a few nanoseconds, because the parked gates take its charge through
* Xpark_p and Xpark_n.
Xkick_p kick release vdd vdd sg13_lv_pmos w=0.15u l=1u
Xkick_n kick release vss vss sg13_lv_nmos w=0.3u l=0.5u
* evaluate rises once kick is down and falls with strobe_b. Its pull-up loses to Xevaluate_n
* while kick is still low after the strobe fall.
Xevaluate_p evaluate kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xevaluate_n evaluate strobe_b vss vss sg13_lv_nmos w=2u l=0.13u

* Units of about 65 fF, two for q and one for the tap on each gate. Their ratio sets the
* threshold, so they are identical instances.
Xunit_qp1 plate_qp gate_p cap_cmim w=6.5u l=6.5u
Xunit_qp2 plate_qp gate_p cap_cmim w=6.5u l=6.5u
Xunit_tp plate_tp gate_p cap_cmim w=6.5u l=6.5u
Xunit_qn1 plate_qn gate_n cap_cmim w=6.5u l=6.5u
Xunit_qn2 plate_qn gate_n cap_cmim w=6.5u l=6.5u
Xunit_tn plate_tn gate_n cap_cmim w=6.5u l=6.5u

* With the plates open the gates' common mode holds little charge. The kick capacitors (about
* 20 fF) take gates and plates down by about 0.2 V, which keeps the gate that the shorts raise
* below vdd. The 10 fF loads keep the tail from dragging the q plates below vss after the
* decision (0 V at slow_cold with q at 430 mV). Every fF on the gates divides q ahead of the
* pair, so they are no larger.
Xkick_cap_p gate_p kick cap_cmim w=3.6u l=3.6u
Xkick_cap_n gate_n kick cap_cmim w=3.6u l=3.6u
Xload_p gate_p vss cap_cmim w=2.6u l=2.6u
Xload_n gate_n vss cap_cmim w=2.6u l=2.6u

* Gates to vdd while strobe is low; their opening is the sampling instant. They are wide
* because they hold the gates while kick and the latch reset come back.
Xpark_p gate_p strobe vdd vdd sg13_lv_pmos w=2u l=0.13u
Xpark_n gate_n strobe vdd vdd sg13_lv_pmos w=2u l=0.13u

* Small q switches: their channel charge reaches q when they open. About 30 ns at 0.55 V and
* slow_cold.
Xtrack_pn plate_qp release_b inp vss sg13_lv_nmos w=1u l=0.13u
Xtrack_pp plate_qp release inp vdd sg13_lv_pmos w=1u l=0.13u
Xtrack_nn plate_qn release_b inn vss sg13_lv_nmos w=1u l=0.13u
Xtrack_np plate_qn release inn vdd sg13_lv_pmos w=1u l=0.13u

* Tap plates, crossed: gate_p takes refn and gate_n takes refp. The upper tap (0.64 V and up)
* needs only a PMOS. The lower tap reaches 0.56 V, where neither device is on at slow_cold,
* so it gets both.
Xtap_p plate_tn release refp vdd sg13_lv_pmos w=0.5u l=0.13u
Xtap_nn plate_tp release_b refn vss sg13_lv_nmos w=1u l=0.13u
Xtap_np plate_tp release refn vdd sg13_lv_pmos w=3u l=0.13u

* Plate shorts. After the kick the plates sit at 0.2 to 0.5 V, where an NMOS alone conducts.
* Both must settle before the tail has run for long, so they are wide.
Xshort_q plate_qp evaluate plate_qn vss sg13_lv_nmos w=8u l=0.13u
Xshort_t plate_tp evaluate plate_tn vss sg13_lv_nmos w=6u l=0.13u

* Weak, long tail: it starts with the shorts, so the latch integrates only once they have
* settled.
Xtail tail evaluate vss vss sg13_lv_nmos w=0.3u l=4u

* Input pair of 16 um2 a side. q reaches the gates divided by about 2.5, so the pair's Vt
* mismatch counts 2.5 times at q. A larger pair gains little, because its own gate capacitance
* divides q further.
Xpair_p left gate_p tail vss sg13_lv_nmos w=16u l=1u ng=2
Xpair_n right gate_n tail vss sg13_lv_nmos w=16u l=1u ng=2

* Regeneration, long NMOS against offset. Larger ones lowered the offset little and slowed the
* latch until both set devices of the hold conducted at once.
Xlatch_nl latch_l latch_r left vss sg13_lv_nmos w=2u l=1u
Xlatch_nr latch_r latch_l right vss sg13_lv_nmos w=2u l=1u
Xlatch_pl latch_l latch_r vdd vdd sg13_lv_pmos w=3u l=0.5u
Xlatch_pr latch_r latch_l vdd vdd sg13_lv_pmos w=3u l=0.5u

* Reset until release. The latch then floats at vdd until the tail starts. Weak, so that the
* pair's drains come back slowly and do not lift the parked gates.
Xreset_l latch_l release vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xreset_r latch_r release vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xreset_il left release vdd vdd sg13_lv_pmos w=0.15u l=0.5u
Xreset_ir right release vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* Hold: a cross-coupled pair with weak 0.15/1 um NMOS, set by the latch node that falls.
* latch_r falls when inp - inn is above the threshold. The set devices are off through reset,
* so both latch nodes see the same small load whatever is held.
Xset_p outp latch_r vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xset_n outn latch_l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xkeep_pp outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xkeep_pn outp outn vss vss sg13_lv_nmos w=0.15u l=1u
Xkeep_np outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xkeep_nn outn outp vss vss sg13_lv_nmos w=0.15u l=1u

* The operating point would leave the hold halfway, so steer it to outp low.
.nodeset v(outp)=0 v(outn)=1

.ends comparator
