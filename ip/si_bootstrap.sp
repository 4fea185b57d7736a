* ------------------------------------------------------------------------------
* si_bootstrap.sp    bootstrapped NMOS switch
* ------------------------------------------------------------------------------
.subckt si_bootstrap vdd vss a b on onb wswitch=0.15u

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
XS    a         gate      b         vss  sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34e-6} ad={wswitch*0.34e-6} ps={2*wswitch+0.68e-6} pd={2*wswitch+0.68e-6}

* ------------------------------------------------------------------------------
* Bootstrap capacitor
* ------------------------------------------------------------------------------
* 6 x 6 um, 54 fF: 0.96 VDD across the gate against about 2 fF on it
XCB   top       bottom    cap_cmim w=6u l=6u
* 0.3/0.13 um: charges the top plate while the gate is low
XPC   top       gate      vdd       top  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.6/0.13 um: grounds the bottom plate, and at turn-off it brings the
* top plate down ahead of the gate pull-down
XNB   bottom    onb       vss       vss  sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Bottom plate follower
* ------------------------------------------------------------------------------
* The bottom plate follows a through 0.15/1 um into 24 fF, about 0.5 ns.
* At turn-on the gate first rises to about 0.96 VDD above ground, and a and
* b meet through the switch before the boost arrives. Without the delay, a
* drain near the supply with the memory gate still at 0 V puts 2.4 V across
* the switch at ff, -40 C, 1.32 V.
XNF   bottom    gate      a         vss  sg13_lv_nmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCD   bottom    vss       cap_cmim w=4u l=4u

* ------------------------------------------------------------------------------
* Gate transfer
* ------------------------------------------------------------------------------
* well on the top plate, which rises above the supply
XPT   gate      transfer  top       top  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPX   transfer  on        vdd       vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNX   transfer  on        bottom    vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Gate discharge
* ------------------------------------------------------------------------------
* cascode on the supply keeps the boosted gate off the pull-down
XGC   gate      vdd       cascode   vss  sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGD   cascode   onb       vss       vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends si_bootstrap
