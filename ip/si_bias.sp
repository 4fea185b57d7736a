* ------------------------------------------------------------------------------
* si_bias.sp    reference mirrors and J stack bias for si_delay
* ------------------------------------------------------------------------------

.subckt si_bias vdd vss iref vbp vcp vrj vbn vbpm vcpm vrjm vbnm

* ------------------------------------------------------------------------------
* Reference and sinks
* ------------------------------------------------------------------------------
* Each NMOS is a self-cascoded stack with both gates on iref. The lower
* device sits at 0.15 to 0.23 V, and the upper one keeps the sink current
* flat for drains from vcp up to the iref level.

* 3/4 um: long for matching, 10 uA reference
xref_low       ref_low   iref     vss       vss  sg13_lv_nmos w=3u    l=4u        as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 8/2 um: wide upper device of the stack, lower device stays below 0.25 V
xref_high      iref      iref     ref_low   vss  sg13_lv_nmos w=8u    l=2u        as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 6/4 um in 3 um fingers: 20 uA for the vbp branch. A single 6 um finger
* draws 8% more than twice the 3 um reference, from the narrow-width shift.
xsink_bp_low   sink_bp   iref     vss       vss  sg13_lv_nmos w=6u    l=4u   ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
* 16/2 um: upper device of the vbp sink
xsink_bp_high  vbp       iref     sink_bp   vss  sg13_lv_nmos w=16u   l=2u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 3/4 um: 10 uA for the vcp branch
xsink_cp_low   sink_cp   iref     vss       vss  sg13_lv_nmos w=3u    l=4u        as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 8/2 um: upper device of the vcp sink
xsink_cp_high  vcp       iref     sink_cp   vss  sg13_lv_nmos w=8u    l=2u        as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* vbp and vrj, J replica under a plain cascode
* ------------------------------------------------------------------------------
* 128/1 um: a copy of J at 20 uA. Its drain is vrj, the level at which
* every booster holds the drain of its own J.
xjref          vrj       vbp      vdd       vdd  sg13_lv_pmos w=128u  l=1u  ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
* 64/0.5 um: plain cascode. It runs near triode at the hot corners, which
* only moves vbp, because the replica J still sits at vrj.
xjref_cas      vbp       vcp      vrj       vdd  sg13_lv_pmos w=64u   l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* ------------------------------------------------------------------------------
* vcp, plain cascode gate
* ------------------------------------------------------------------------------
* 1.9/0.5 um at 10 uA: its gate voltage exceeds that of the replica
* cascode by J's saturation voltage plus 41 to 60 mV at every corner,
* because both devices share the 0.5 um length.
xcp_diode      vcp       vcp      vdd       vdd  sg13_lv_pmos w=1.9u  l=0.5u      as=0.646p ad=0.646p ps=4.48u  pd=4.48u

* ------------------------------------------------------------------------------
* vbn, booster tails
* ------------------------------------------------------------------------------
* 16/1 um: 2.5 uA at J's current density
xbn_source     bn_tail   vbp      vdd       vdd  sg13_lv_pmos w=16u   l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 8/0.5 um: cascode of the source
xbn_cascode    vbn       vcp      bn_tail   vdd  sg13_lv_pmos w=8u    l=0.5u      as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 2/2 um: the tail unit, 2.5 uA
xbn_diode      vbn       vbn      vss       vss  sg13_lv_nmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Mirror lines
* ------------------------------------------------------------------------------
* The mirror's sources and boosters kick a shared line with every sample,
* and A and B would carry that kick into their own J, so the mirror gets
* its own copy of all four lines.

xsink_bpm_low  sink_bpm  iref     vss       vss  sg13_lv_nmos w=6u    l=4u   ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
xsink_bpm_high vbpm      iref     sink_bpm  vss  sg13_lv_nmos w=16u   l=2u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
xsink_cpm_low  sink_cpm  iref     vss       vss  sg13_lv_nmos w=3u    l=4u        as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xsink_cpm_high vcpm      iref     sink_cpm  vss  sg13_lv_nmos w=8u    l=2u        as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xjrefm         vrjm      vbpm     vdd       vdd  sg13_lv_pmos w=128u  l=1u  ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
xjrefm_cas     vbpm      vcpm     vrjm      vdd  sg13_lv_pmos w=64u   l=0.5u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xcpm_diode     vcpm      vcpm     vdd       vdd  sg13_lv_pmos w=1.9u  l=0.5u      as=0.646p ad=0.646p ps=4.48u  pd=4.48u
xbnm_source    bnm_tail  vbpm     vdd       vdd  sg13_lv_pmos w=16u   l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
xbnm_cascode   vbnm      vcpm     bnm_tail  vdd  sg13_lv_pmos w=8u    l=0.5u      as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xbnm_diode     vbnm      vbnm     vss       vss  sg13_lv_nmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Decouplers
* ------------------------------------------------------------------------------
xdecouple_bp   vbp       vdd      cap_cmim  w=14u l=14u  $ 0.3 pF against clock kicks
xdecouple_cp   vcp       vdd      cap_cmim  w=14u l=14u  $ 0.3 pF against clock kicks
xdecouple_rj   vrj       vdd      cap_cmim  w=8u  l=8u   $ 0.1 pF, booster references only
xdecouple_bn   vbn       vss      cap_cmim  w=8u  l=8u   $ 0.1 pF, booster tails only
xdecouple_bpm  vbpm      vdd      cap_cmim  w=14u l=14u
xdecouple_cpm  vcpm      vdd      cap_cmim  w=14u l=14u
xdecouple_rjm  vrjm      vdd      cap_cmim  w=8u  l=8u
xdecouple_bnm  vbnm      vss      cap_cmim  w=8u  l=8u

.ends si_bias
