* ---------------------------------------------------------------------------
* row_driver.spice    5 V row strobes of one pixel row
* ---------------------------------------------------------------------------
* PWL sources through the driver's output resistance; the row line's own
* capacitance is in the drawn pixel's extraction. Programming slots start at
* t0, t1 and t2 and last tlen, tlen1 and tlen2. tw1 to tw4 start extra write pulses
* (bit-planes), and tsel to tdesel is the monitor-select window. Unused times
* lie past the run. Sources in series add up, so that the slots need no
* common time order.
*
* Every edge takes tedge, by default the 10 ns that the datasheet allows at
* the pixel. Every write is twrite wide from the start of its rising edge to
* the start of its falling edge, 250 ns by default, so that several writes of
* other rows fit into one slot.
*
* prog_dummy falls tdelay after prog_gate_b has reached vdd. A dummy that
* starts to conduct while the gate switch is still on draws its charge from
* col through the switch, so the delay counts from the end of the edge.

.subckt row_driver prog_gate_b prog_dummy prog_col_b write mon_sel_b
+ t0=0 tlen=15u t1=7 tlen1=15u t2=8 tlen2=15u tw1=1 tw2=2 tw3=3 tw4=4 tsel=5 tdesel=6
+ tedge=10n twrite=250n tdelay=4n
.param tr={tedge} rdrv=1k
.param tg0={t0+tlen-1.5u} tc0={t0+tlen-1u} tg1={t1+tlen1-1.5u} tc1={t1+tlen1-1u}
.param tg2={t2+tlen2-1.5u} tc2={t2+tlen2-1u}
.param td0={tg0+tr+tdelay} td1={tg1+tr+tdelay} td2={tg2+tr+tdelay}

* gate switch and its dummy
vgate0 ngate0 0 pwl(0 {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0 {tg0} 0 {tg0+tr} {vdd})
vgate1 ngate1 ngate0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {-vdd} {tg1} {-vdd} {tg1+tr} 0)
vgate2 ngate ngate1 pwl(0 0 {t2+0.5u} 0 {t2+0.5u+tr} {-vdd} {tg2} {-vdd} {tg2+tr} 0)
vdummy0 ndummy0 0 pwl(0 {vdd} {td0} {vdd} {td0+tr} 0)
vdummy1 ndummy1 ndummy0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {vdd} {td1} {vdd} {td1+tr} 0)
vdummy2 ndummy ndummy1 pwl(0 0 {t2+0.5u} 0 {t2+0.5u+tr} {vdd} {td2} {vdd} {td2+tr} 0)

* column switch
vcol0 ncol0 0 pwl(0 {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0 {tc0} 0 {tc0+tr} {vdd})
vcol1 ncol1 ncol0 pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tr} {-vdd} {tc1} {-vdd} {tc1+tr} 0)
vcol2 ncol ncol1 pwl(0 0 {t2+0.5u} 0 {t2+0.5u+tr} {-vdd} {tc2} {-vdd} {tc2+tr} 0)

* dark write and first bit of each slot, then bit-planes
vwrite0 nwrite0 0 pwl(0 0 {t0+50n} 0 {t0+50n+tr} {vdd} {t0+50n+twrite} {vdd} {t0+50n+twrite+tr} 0
+ {tc0+50n} 0 {tc0+50n+tr} {vdd} {tc0+50n+twrite} {vdd} {tc0+50n+twrite+tr} 0)
vwrite1 nwrite1 nwrite0 pwl(0 0 {t1+50n} 0 {t1+50n+tr} {vdd} {t1+50n+twrite} {vdd} {t1+50n+twrite+tr} 0
+ {tc1+50n} 0 {tc1+50n+tr} {vdd} {tc1+50n+twrite} {vdd} {tc1+50n+twrite+tr} 0)
vwrite2 nwrite2 nwrite1 pwl(0 0 {t2+50n} 0 {t2+50n+tr} {vdd} {t2+50n+twrite} {vdd} {t2+50n+twrite+tr} 0
+ {tc2+50n} 0 {tc2+50n+tr} {vdd} {tc2+50n+twrite} {vdd} {tc2+50n+twrite+tr} 0)
vwrite3 nwrite nwrite2 pwl(0 0
+ {tw1} 0 {tw1+tr} {vdd} {tw1+twrite} {vdd} {tw1+twrite+tr} 0
+ {tw2} 0 {tw2+tr} {vdd} {tw2+twrite} {vdd} {tw2+twrite+tr} 0
+ {tw3} 0 {tw3+tr} {vdd} {tw3+twrite} {vdd} {tw3+twrite+tr} 0
+ {tw4} 0 {tw4+tr} {vdd} {tw4+twrite} {vdd} {tw4+twrite+tr} 0)

* monitor select
vsel nsel 0 pwl(0 {vdd} {tsel} {vdd} {tsel+tr} 0 {tdesel} 0 {tdesel+tr} {vdd})

rgate ngate prog_gate_b {rdrv}
rdummy ndummy prog_dummy {rdrv}
rcol ncol prog_col_b {rdrv}
rwrite nwrite write {rdrv}
rsel nsel mon_sel_b {rdrv}
.ends row_driver
