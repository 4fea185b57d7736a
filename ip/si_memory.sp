* ------------------------------------------------------------------------------
* si_memory.sp    second-generation current memory, regulated cascode
* ------------------------------------------------------------------------------
* The gate switch ends on port s and the memory gate is port g. The level
* above joins them, and the loop bench breaks the sampling loop there.
.subckt si_memory vdd vss in d s g ph phb phe pheb vbp vcp wn=0.6u wp=0.77u

* memory device and regulated cascode
XM    x  g  vss vss sg13_lv_nmos w=1u   l=0.2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 190 uS at 20 uA: settles in 6 tau, sampled noise 33 nA
XC    d  r  x   vss sg13_lv_nmos w=8u   l=0.5u  as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ wide: stays saturated with d down to 0.4 V at 30 uA
XA    r  x  vss vss sg13_lv_nmos w=6u   l=1u    as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ booster, holds x at 0.27 V with 5 uA
XL    r  vbp vdd vdd sg13_lv_pmos w=4u  l=4u    as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ booster load, one 5 uA unit

* bias source J
XJ    j  vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 20 uA, four units, 8 um fingers as in the bias replica
XJC   d  vcp j   vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ wide: J and cascode both 50 mV clear of saturation at 30 uA

* gate switch on the early phase
XSN   d  phe  s  vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}  $ 12 kohm at tt, under the 15 kohm window
XSP   d  pheb s  vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}  $ 1.266 wn + 0.005 um at tt cancels the NMOS charge

* input gate on the main phase
XIN   in ph   d  vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 um: 40 mV drop at 10 uA, tt
XIP   in phb  d  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches the NMOS half

* hold capacitor
XCH   g  vss cap_cmim w=16u l=16u  $ 0.39 pF: kT/C noise, and charge error under 0.3%

* wire load estimate
CWG   g  vss 5f
CWD   d  vss 5f
.ends si_memory
