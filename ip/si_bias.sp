* ------------------------------------------------------------------------------
* si_bias.sp    reference mirrors and cascode bias for si_delay
* ------------------------------------------------------------------------------

.subckt si_bias vdd vss iref vbp vcp vbpm vcpm

* ------------------------------------------------------------------------------
* Reference and sinks
* ------------------------------------------------------------------------------
* Each NMOS is a self-cascoded stack with both gates on iref. The lower
* device sits at 0.15 to 0.23 V, and the upper one keeps the sink current
* flat for drains from vcp (0.19 V at ss_cold) up to the iref level.

* 3/4 um: long for matching, 10 uA reference
xref_low      ref_low   iref     vss       vss  sg13_lv_nmos w=3u    l=4u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 8/2 um: wide upper device of the stack, lower device stays below 0.25 V
xref_high     iref      iref     ref_low   vss  sg13_lv_nmos w=8u    l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 6/4 um: 20 uA for the vbp branch, twice the reference
xsink_bp_low  sink_bp   iref     vss       vss  sg13_lv_nmos w=6u    l=4u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
* 16/2 um: upper device of the vbp sink
xsink_bp_high vbp       iref     sink_bp   vss  sg13_lv_nmos w=16u   l=2u  ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 3/4 um: 10 uA for the vcp branch
xsink_cp_low  sink_cp   iref     vss       vss  sg13_lv_nmos w=3u    l=4u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 8/2 um: upper device of the vcp sink
xsink_cp_high vcp       iref     sink_cp   vss  sg13_lv_nmos w=8u    l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* vbp, J replica at full width
* ------------------------------------------------------------------------------
* 16/4 um: a copy of J at 20 uA. The 2 pF of J gates on vbp need its
* 1/gm low, or vbp recovers from each clock kick over several periods.
xjref         jref      vbp      vdd       vdd  sg13_lv_pmos w=16u   l=4u  ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 32/1 um: the memory cascode, so that jref sits where J sits
xjref_cas     vbp       vcp      jref      vdd  sg13_lv_pmos w=32u   l=1u  ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u

* ------------------------------------------------------------------------------
* vcp, cascode gate for 0.3 V across J
* ------------------------------------------------------------------------------
* 0.75/1 um: J cascode length, 0.88 V source to gate at 10 uA
xcp_diode     vcp       vcp      vdd       vdd  sg13_lv_pmos w=0.75u l=1u   as=0.255p ad=0.255p ps=2.18u  pd=2.18u

* ------------------------------------------------------------------------------
* vbpm and vcpm, the same two lines for the output mirror alone
* ------------------------------------------------------------------------------
* The mirror's source gates and shields kick a shared line with every
* sample, and A and B then carry that kick into their own J for about
* 0.3% of gain at tt (design notes, note 17), so the mirror has its own.

* 6/4 um: 20 uA for the vbpm branch, as for vbp
xsink_bpm_low  sink_bpm  iref     vss       vss  sg13_lv_nmos w=6u    l=4u   as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
* 16/2 um: upper device of the vbpm sink
xsink_bpm_high vbpm      iref     sink_bpm  vss  sg13_lv_nmos w=16u   l=2u  ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 3/4 um: 10 uA for the vcpm branch
xsink_cpm_low  sink_cpm  iref     vss       vss  sg13_lv_nmos w=3u    l=4u   as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
* 8/2 um: upper device of the vcpm sink
xsink_cpm_high vcpm      iref     sink_cpm  vss  sg13_lv_nmos w=8u    l=2u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* 16/4 um: copy of the J replica
xjrefm        jrefm     vbpm     vdd       vdd  sg13_lv_pmos w=16u   l=4u  ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 32/1 um: copy of the replica's cascode
xjrefm_cas    vbpm      vcpm     jrefm     vdd  sg13_lv_pmos w=32u   l=1u  ng=4 as=8.48p  ad=6.08p  ps=50.12u pd=33.52u
* 0.75/1 um: copy of the vcp diode
xcpm_diode    vcpm      vcpm     vdd       vdd  sg13_lv_pmos w=0.75u l=1u   as=0.255p ad=0.255p ps=2.18u  pd=2.18u

* ------------------------------------------------------------------------------
* Decouplers
* ------------------------------------------------------------------------------
xdecouple_bp  vbp       vdd      cap_cmim  w=14u l=14u  $ 0.3 pF against clock kicks
xdecouple_cp  vcp       vdd      cap_cmim  w=14u l=14u  $ 0.3 pF against clock kicks
xdecouple_bpm vbpm      vdd      cap_cmim  w=14u l=14u  $ as xdecouple_bp
xdecouple_cpm vcpm      vdd      cap_cmim  w=14u l=14u  $ as xdecouple_cp

.ends si_bias
