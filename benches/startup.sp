biolux-column: bias and DAC start-up from a cold start
* ---------------------------------------------------------------------------
* startup.sp    DAC current at code 63 after power-up
* ---------------------------------------------------------------------------
* Two copies of the bias and the DAC run side by side, one whose supplies
* ramp in 1 us and one whose supplies ramp in 1 ms. Each DAC output sinks
* from a bench voltage that ramps with its supply, and that source is the
* ammeter. The supplies and currents go to startup.data for figures.tcl.
* The reference is 1 uA with a 0.2 V compliance to its own supply, which
* ramps with vdd, so that it cannot lift iref above a supply that is not
* there yet.

.param vlogic=1.8
.param tfast=1u tslow=1m
.param reference=1u compliance=0.2

* ---------------------------------------------------------------------------
* 1 us ramp
* ---------------------------------------------------------------------------

vsupply_fast vdd_fast 0 pwl(0 0 {tfast} {vdd})
vlogic_fast vddl_fast 0 pwl(0 0 {tfast} {vlogic})
vref_fast nref_fast 0 pwl(0 0 {tfast} {vdd})
biref_fast nref_fast iref_fast i={reference}*tanh(max(v(nref_fast)-v(iref_fast), 0)/{compliance})

* code 63, high with the logic supply
vcode_fast ncode_fast 0 pwl(0 0 {tfast} {vlogic})
rcode0_fast ncode_fast code0_fast 1k
rcode1_fast ncode_fast code1_fast 1k
rcode2_fast ncode_fast code2_fast 1k
rcode3_fast ncode_fast code3_fast 1k
rcode4_fast ncode_fast code4_fast 1k
rcode5_fast ncode_fast code5_fast 1k

xbias_fast vdd_fast 0 iref_fast nbias_fast ncasc_fast ntail_fast vcas_fast bias
xdac_fast vdd_fast vddl_fast 0 code0_fast code1_fast code2_fast code3_fast code4_fast code5_fast
+ nbias_fast ncasc_fast col_fast rep_fast current_dac

* col and the replica at 0.6 vdd (3.0 V at 5 V)
vcol_fast col_fast 0 pwl(0 0 {tfast} {0.6*vdd})
vrep_fast rep_fast 0 pwl(0 0 {tfast} {0.6*vdd})

* ---------------------------------------------------------------------------
* 1 ms ramp
* ---------------------------------------------------------------------------

vsupply_slow vdd_slow 0 pwl(0 0 {tslow} {vdd})
vlogic_slow vddl_slow 0 pwl(0 0 {tslow} {vlogic})
vref_slow nref_slow 0 pwl(0 0 {tslow} {vdd})
biref_slow nref_slow iref_slow i={reference}*tanh(max(v(nref_slow)-v(iref_slow), 0)/{compliance})

vcode_slow ncode_slow 0 pwl(0 0 {tslow} {vlogic})
rcode0_slow ncode_slow code0_slow 1k
rcode1_slow ncode_slow code1_slow 1k
rcode2_slow ncode_slow code2_slow 1k
rcode3_slow ncode_slow code3_slow 1k
rcode4_slow ncode_slow code4_slow 1k
rcode5_slow ncode_slow code5_slow 1k

xbias_slow vdd_slow 0 iref_slow nbias_slow ncasc_slow ntail_slow vcas_slow bias
xdac_slow vdd_slow vddl_slow 0 code0_slow code1_slow code2_slow code3_slow code4_slow code5_slow
+ nbias_slow ncasc_slow col_slow rep_slow current_dac

vcol_slow col_slow 0 pwl(0 0 {tslow} {0.6*vdd})
vrep_slow rep_slow 0 pwl(0 0 {tslow} {0.6*vdd})

* ---------------------------------------------------------------------------
* Run and waveforms
* ---------------------------------------------------------------------------
* The run goes 0.6 ms past the slow ramp, so that both currents have settled
* well before its end. At the sign-off's reltol of 1e-4 the fast copy's DAC
* current sat 0.7 % low for 1 ms at ss and fs and then jumped to its value,
* which read as no settling at all, so this bench solves to 1e-5 (design note
* "Start-up bench tolerance with the unit-sink DAC").

* KLU solver, for the extracted DAC (design note "Column bench run time")
.option klu
.option reltol=1e-5
.tran 0.1u 1.6m uic

.control
save i(vcol_fast) i(vcol_slow) v(vdd_fast) v(vdd_slow)
run
let idac_fast = -i(vcol_fast)
let idac_slow = -i(vcol_slow)
let vdd_fast = v(vdd_fast)
let vdd_slow = v(vdd_slow)
set wr_singlescale
set wr_vecnames
wrdata startup.data vdd_fast idac_fast vdd_slow idac_slow
.endc
