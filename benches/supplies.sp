* ============================================================================
* supplies.sp   bench supplies, one source a block group
* ============================================================================

* Every source ramps from 0 V. The column's supply pins are split by block
* group, so that the power bench can read each group's energy; every other
* bench simply ties them to the same ramp.

vvdd      vdd        0  pwl(0 0 10n {vdd})
vother    vdd_other  0  pwl(0 0 10n {vdd})
vforce    vref_force 0  0

vs_timer  vdd_timer  0  pwl(0 0 10n {vdd})
vs_ctl    vdd_ctl    0  pwl(0 0 10n {vdd})
vs_wwl    vdd_wwl    0  pwl(0 0 10n {vdd})
vs_hvd    vhv_data   0  pwl(0 0 10n {vhv})
vs_hvr    vhv_ref    0  pwl(0 0 10n {vhv})
vs_rwl    vdd_rwl    0  pwl(0 0 10n {vdd})
vs_rsl    vdd_rsl    0  pwl(0 0 10n {vdd})
vs_level  vdd_level  0  pwl(0 0 10n {vdd})
vs_ref    vdd_ref    0  pwl(0 0 10n {vdd})
vs_pre    vdd_pre    0  pwl(0 0 10n {vdd})
vs_sa     vdd_sa     0  pwl(0 0 10n {vdd})
