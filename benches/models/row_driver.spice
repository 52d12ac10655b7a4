* ---------------------------------------------------------------------------
* row_driver.spice    5 V row strobes of one pixel row
* ---------------------------------------------------------------------------
* PWL sources through the driver's output resistance; the row line's own
* capacitance is in the drawn pixel's extraction. Programming slots start at t0
* and t1 and last tlen and tlen1. tw1 to tw4 start extra write pulses
* (bit-planes), and tsel to tdesel is the monitor-select window. Unused times
* lie past the run. Sources in series add up, so that the slots need no
* common time order. tedge is the time of every edge.
*
* prog_dummy falls tdelay after prog_gate_b has reached vdd. A dummy that
* starts to conduct while the gate switch is still on draws its charge from
* col through the switch, so the delay counts from the end of the edge.

.subckt row_driver prog_gate_b prog_dummy prog_col_b write mon_sel_b
+ t0=0 tlen=15u t1=7 tlen1=15u tw1=1 tw2=2 tw3=3 tw4=4 tsel=5 tdesel=6 tedge=1n tdelay=4n
.param tr={tedge} rdrv=1k
.param tg0={t0+tlen-1.5u} tc0={t0+tlen-1u} tg1={t1+tlen1-1.5u} tc1={t1+tlen1-1u}
.param td0={tg0+tr+tdelay} td1={tg1+tr+tdelay}

* gate switch and its dummy
vgate0 ngate0 0 pwl(0 {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0 {tg0} 0 {tg0+tr} {vdd})
vgate1 ngate ngate0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {-vdd} {tg1} {-vdd} {tg1+tr} 0)
vdummy0 ndummy0 0 pwl(0 {vdd} {td0} {vdd} {td0+tr} 0)
vdummy1 ndummy ndummy0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {vdd} {td1} {vdd} {td1+tr} 0)
* column switch
vcol0 ncol0 0 pwl(0 {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0 {tc0} 0 {tc0+tr} {vdd})
vcol1 ncol ncol0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {-vdd} {tc1} {-vdd} {tc1+tr} 0)

* dark write and first bit of each slot, then bit-planes
vwrite0 nwrite0 0 pwl(0 0 {t0+50n} 0 {t0+50n+tr} {vdd} {t0+450n} {vdd} {t0+450n+tr} 0
+ {tc0+50n} 0 {tc0+50n+tr} {vdd} {tc0+450n} {vdd} {tc0+450n+tr} 0)
vwrite1 nwrite1 nwrite0 pwl(0 0 {t1+50n} 0 {t1+50n+tr} {vdd} {t1+450n} {vdd} {t1+450n+tr} 0
+ {tc1+50n} 0 {tc1+50n+tr} {vdd} {tc1+450n} {vdd} {tc1+450n+tr} 0)
vwrite2 nwrite nwrite1 pwl(0 0
+ {tw1} 0 {tw1+tr} {vdd} {tw1+400n} {vdd} {tw1+400n+tr} 0
+ {tw2} 0 {tw2+tr} {vdd} {tw2+400n} {vdd} {tw2+400n+tr} 0
+ {tw3} 0 {tw3+tr} {vdd} {tw3+400n} {vdd} {tw3+400n+tr} 0
+ {tw4} 0 {tw4+tr} {vdd} {tw4+400n} {vdd} {tw4+400n+tr} 0)

* monitor select
vsel nsel 0 pwl(0 {vdd} {tsel} {vdd} {tsel+tr} 0 {tdesel} 0 {tdesel+tr} {vdd})

rgate ngate prog_gate_b {rdrv}
rdummy ndummy prog_dummy {rdrv}
rcol ncol prog_col_b {rdrv}
rwrite nwrite write {rdrv}
rsel nsel mon_sel_b {rdrv}
.ends row_driver
