# Crossings

The corners pair slow devices with heat and fast devices with cold, and the passives with the devices. The crossings take the other pairings that the specification's ranges allow, and each block's shortest bench runs once at each of them with `signoff sim`, outside CI. `make crossings` runs them and writes this page from build/crossings/; a row missed here stands in signoff/pending under `crossings`.

| crossing | signoff sim arguments |
|---|---|
| slow devices at 0 C (`ss_0C`) | `--corner ss_hot --at temp=0` |
| fast devices at 100 C and 0.665 V (`ff_100C_0v665`) | `--corner ff_cold --at temp=100 --at vdd=0.665` |
| fast devices with R and C x1.2 (`ff_rc1v2`) | `--corner ff_cold --at rfac=1.2 --at cfac=1.2` |
| slow devices with R and C x0.8 (`ss_rc0v8`) | `--corner ss_hot --at rfac=0.8 --at cfac=0.8` |

Figures are from the schematic (transistor netlists in ngspice, pre-layout). A margin is the distance from the limit, positive where the row is met. The run column gives the commit the run was made on, and whether the files the bench simulates or runs (its cells, the top level, the benches, measurement and RTL) differ on the tree this page was written from; a run on a tree with uncommitted changes is marked so.

## bias

The bench sweeps 0-100 C itself, so at the crossings with a temperature set only the supply and the passives differ from its corner's run.

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | vref_drift | ss_hot temp=0.0 | <= 1 % | 0.0617 | 0.9383 | met | bias, ss_0C, 8f3df60; before this tree's measure/results.py, measure/wireloads.py |
| ff_100C_0v665 | vref_drift | ff_cold temp=100.0 vdd=0.665 | <= 1 % | 0.043 | 0.957 | met | bias, ff_100C_0v665, 8f3df60; before this tree's measure/results.py, measure/wireloads.py |
| ff_rc1v2 | vref_drift | ff_cold cfac=1.2 rfac=1.2 | <= 1 % | 1.759 | -0.7593 | missed | bias, ff_rc1v2, 8f3df60; before this tree's measure/results.py, measure/wireloads.py |
| ss_rc0v8 | vref_drift | ss_hot cfac=0.8 rfac=0.8 | <= 1 % | 0.2115 | 0.7885 | met | bias, ss_rc0v8, 8f3df60; before this tree's measure/results.py, measure/wireloads.py |

At ss_0C the bench printed: ss_hot temp=0.0: op_rshunt_ohm=1e+12, vref_v_0c=0.56609, vpre_v_0c=0.36029, vref_v_25c=0.56617, vpre_v_25c=0.36035, vref_v_50c=0.56601, vpre_v_50c=0.36025, vref_v_75c=0.56575, vpre_v_75c=0.36008, vref_v_100c=0.56547, vpre_v_100c=0.3599, vref_drift_pct=0.0617

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: op_rshunt_ohm=1e+12, vref_v_0c=0.54235, vpre_v_0c=0.34518, vref_v_25c=0.54227, vpre_v_25c=0.34514, vref_v_50c=0.54224, vpre_v_50c=0.34512, vref_v_75c=0.54236, vpre_v_75c=0.34519, vref_v_100c=0.54271, vpre_v_100c=0.34542, vref_drift_pct=0.043

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2: op_rshunt_ohm=1e+12, vref_v_0c=0.50197, vpre_v_0c=0.31948, vref_v_25c=0.49766, vpre_v_25c=0.31674, vref_v_50c=0.49326, vpre_v_50c=0.31394, vref_v_75c=0.48888, vpre_v_75c=0.31115, vref_v_100c=0.48461, vpre_v_100c=0.30844, vref_drift_pct=1.7593

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8: op_rshunt_ohm=1e+12, vref_v_0c=0.60262, vpre_v_0c=0.38355, vref_v_25c=0.60222, vpre_v_25c=0.38329, vref_v_50c=0.60163, vpre_v_50c=0.38292, vref_v_75c=0.60091, vpre_v_75c=0.38246, vref_v_100c=0.60008, vpre_v_100c=0.38193, vref_drift_pct=0.2115

## pump

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | pump_mismatch | ss_hot temp=0.0 | <= 10 % | 5.46 | 4.54 | met | pump, ss_0C, 99035a9; before this tree's measure/results.py, measure/wireloads.py |
| ff_100C_0v665 | pump_mismatch | ff_cold temp=100.0 vdd=0.665 | <= 10 % | 6.157 | 3.843 | met | pump, ff_100C_0v665, 99035a9; before this tree's measure/results.py, measure/wireloads.py |
| ff_rc1v2 | pump_mismatch | ff_cold cfac=1.2 rfac=1.2 | <= 10 % | 9.206 | 0.794 | met | pump, ff_rc1v2, 99035a9; before this tree's measure/results.py, measure/wireloads.py |
| ss_rc0v8 | pump_mismatch | ss_hot cfac=0.8 rfac=0.8 | <= 10 % | 9.424 | 0.576 | met | pump, ss_rc0v8, 99035a9; before this tree's measure/results.py, measure/wireloads.py |

At ss_0C the bench printed: ss_hot temp=0.0: trim_code=3, vref_v=0.55216, icp_up_ua_025=68.24, icp_dn_ua_025=66.31, icp_mismatch_pct_025=2.873, icp_up_ua_035=66.69, icp_dn_ua_035=67.47, icp_mismatch_pct_035=-1.166, icp_up_ua_045=64.43, icp_dn_ua_045=68.05, icp_mismatch_pct_045=-5.46, icp_mismatch_ends_max_pct=5.46, icp_mismatch_ends_worst_v=0.45

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: trim_code=5, vref_v=0.55605, icp_up_ua_025=102.7, icp_dn_ua_025=96.57, icp_mismatch_pct_025=6.157, icp_up_ua_035=99.74, icp_dn_ua_035=98.91, icp_mismatch_pct_035=0.8416, icp_up_ua_045=95.21, icp_dn_ua_045=100.1, icp_mismatch_pct_045=-5.007, icp_mismatch_ends_max_pct=6.157, icp_mismatch_ends_worst_v=0.25

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2: trim_code=7, vref_v=0.53898, icp_up_ua_025=65.42, icp_dn_ua_025=59.66, icp_mismatch_pct_025=9.206, icp_up_ua_035=63.33, icp_dn_ua_035=60.83, icp_mismatch_pct_035=4.03, icp_up_ua_045=60.95, icp_dn_ua_045=61.73, icp_mismatch_pct_045=-1.272, icp_mismatch_ends_max_pct=9.206, icp_mismatch_ends_worst_v=0.25

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8: trim_code=1, vref_v=0.55584, icp_up_ua_025=106.4, icp_dn_ua_025=102.5, icp_mismatch_pct_025=3.79, icp_up_ua_035=103.8, icp_dn_ua_035=106.4, icp_mismatch_pct_035=-2.494, icp_up_ua_045=97.93, icp_dn_ua_045=107.6, icp_mismatch_pct_045=-9.424, icp_mismatch_ends_max_pct=9.424, icp_mismatch_ends_worst_v=0.45

## bank

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | bank_step | ss_hot temp=0.0 | >= 0.5 | 0.966 | 0.466 | met | bank, ss_0C, fd66f61; before this tree's measure/results.py, measure/wireloads.py |
| ff_100C_0v665 | bank_step | ff_cold temp=100.0 vdd=0.665 | >= 0.5 | 0.9019 | 0.4019 | met | bank, ff_100C_0v665, fd66f61; before this tree's measure/results.py, measure/wireloads.py |
| ff_rc1v2 | bank_step | ff_cold cfac=1.2 rfac=1.2 | >= 0.5 | 0.9529 | 0.4529 | met | bank, ff_rc1v2, fd66f61; before this tree's measure/results.py, measure/wireloads.py |
| ss_rc0v8 | bank_step | ss_hot cfac=0.8 rfac=0.8 | >= 0.5 | 0.9444 | 0.4444 | met | bank, ss_rc0v8, fd66f61; before this tree's measure/results.py, measure/wireloads.py |

At ss_0C the bench printed: ss_hot temp=0.0: c0_ff=7.2753, c_unit_ff=17.743, step_ratio_min=0.966, step_ratio_max=1.0861, cpu_core_min=0.25

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: c0_ff=8.9552, c_unit_ff=11.986, step_ratio_min=0.9019, step_ratio_max=1.2217, cpu_core_min=0.11

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2: c0_ff=8.518, c_unit_ff=17.957, step_ratio_min=0.9529, step_ratio_max=1.1133, cpu_core_min=0.26

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8: c0_ff=7.1316, c_unit_ff=11.947, step_ratio_min=0.9444, step_ratio_max=1.1309, cpu_core_min=0.2

## regulator

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | regulator_psrr_50mhz | ss_hot temp=0.0 | >= 47 dB | 38.08 | -8.92 | missed (stretch) | regulator, ss_0C, 76778b2 (uncommitted changes); before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_0C | regulator_line | ss_hot temp=0.0 | >= 34 dB | 35.98 | 1.98 | met | regulator, ss_0C, 76778b2 (uncommitted changes); before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | regulator_psrr_50mhz | ff_cold temp=100.0 vdd=0.665 | >= 47 dB | 32.53 | -14.47 | missed (stretch) | regulator, ff_100C_0v665, 76778b2 (uncommitted changes); before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | regulator_line | ff_cold temp=100.0 vdd=0.665 | >= 34 dB | 41.93 | 7.93 | met | regulator, ff_100C_0v665, 76778b2 (uncommitted changes); before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | regulator_psrr_50mhz | ff_cold cfac=1.2 rfac=1.2 | >= 47 dB | 35.2 | -11.8 | missed (stretch) | regulator, ff_rc1v2, 77022b6; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | regulator_line | ff_cold cfac=1.2 rfac=1.2 | >= 34 dB | 32.48 | -1.52 | missed (stretch) | regulator, ff_rc1v2, 77022b6; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | regulator_psrr_50mhz | ss_hot cfac=0.8 rfac=0.8 | >= 47 dB | 29.31 | -17.69 | missed (stretch) | regulator, ss_rc0v8, 44f322e; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | regulator_line | ss_hot cfac=0.8 rfac=0.8 | >= 34 dB | 33.68 | -0.32 | missed (stretch) | regulator, ss_rc0v8, 44f322e; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/regulator.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |

At ss_0C the bench printed: ss_hot temp=0.0: psrr_50mhz_db=38.08, psrr_50mhz_nominal_db=38.47, psrr_50mhz_mean_minus_3sigma_db=37.2, psrr_50mhz_worst_seed=19, mismatch_seeds=10, vreg_offset_mv=-2.89, vreg_offset_worst_seed_mv=-5.42, vreg_v=0.5493, line_rejection_db=35.98, trim_code=3, cpu_s=230.8, analysis_s=229.9

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: psrr_50mhz_db=32.53, psrr_50mhz_nominal_db=33.53, psrr_50mhz_mean_minus_3sigma_db=32.04, psrr_50mhz_worst_seed=12, mismatch_seeds=10, vreg_offset_mv=7.15, vreg_offset_worst_seed_mv=10.22, vreg_v=0.5632, line_rejection_db=41.93, trim_code=5, cpu_s=228.8, analysis_s=228.4

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2: psrr_50mhz_db=35.2, psrr_50mhz_nominal_db=36.06, psrr_50mhz_mean_minus_3sigma_db=34.09, psrr_50mhz_worst_seed=19, mismatch_seeds=10, vreg_offset_mv=-9.02, vreg_offset_worst_seed_mv=-11.76, vreg_v=0.53, line_rejection_db=32.48, trim_code=7, cpu_s=283.2, analysis_s=282.8

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8: psrr_50mhz_db=29.31, psrr_50mhz_nominal_db=30.02, psrr_50mhz_mean_minus_3sigma_db=28.78, psrr_50mhz_worst_seed=12, mismatch_seeds=10, vreg_offset_mv=10.8, vreg_offset_worst_seed_mv=13.05, vreg_v=0.5666, line_rejection_db=33.68, trim_code=1, cpu_s=284.6, analysis_s=283.8

## startup

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | startup_ok | ss_hot temp=0.0 | >= 1 | 1 | 0 | met | startup, ss_0C, bac9baa; same design as this tree |
| ff_100C_0v665 | startup_ok | ff_cold temp=100.0 vdd=0.665 | >= 1 | 1 | 0 | met | startup, ff_100C_0v665, 30d90a3; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | startup_ok | ff_cold cfac=1.2 rfac=1.2 | >= 1 | 1 | 0 | met | startup, ff_rc1v2, d658239; before this tree's measure/results.py, measure/wireloads.py |
| ss_rc0v8 | startup_ok | ss_hot cfac=0.8 rfac=0.8 | >= 1 | 1 | 0 | met | startup, ss_rc0v8, d658239; before this tree's measure/results.py, measure/wireloads.py |

At ss_0C the bench printed: ss_hot temp=0.0: vreg_final_v=0.56256, vreg_tail_after_ring_mv=1.0364, vreg_settle_us=9.582, vreg_err_at_ring_pct=0.49042, vreg_unloaded_v=0.56084, vreg_settle_unloaded_us=8.8445, vreg_dip_after_ring_pct=0.49321, ring_first_edge_ns=0.76163, ring_settled_period_ps=577.01, ring_period_err_pct=0.39252, ring_period_err_worst_cycle=5, ring_cycles_run=26, vctrl_at_ring_v=0.36025, vctrl_end_v=0.36025, latched_stages=0, startup_ok=1, bias_cycles=3072, en_loop_after_run_ns=240, cpu_s=268.7

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: vreg_final_v=0.54798, vreg_tail_after_ring_mv=0, vreg_settle_us=4.0264, vreg_err_at_ring_pct=0.47941, vreg_unloaded_v=0.54536, vreg_settle_unloaded_us=3.5348, vreg_dip_after_ring_pct=0.48494, ring_first_edge_ns=0.042241, ring_settled_period_ps=324.85, ring_period_err_pct=0.39986, ring_period_err_worst_cycle=5, ring_cycles_run=36, vctrl_at_ring_v=0.34622, vctrl_end_v=0.34622, latched_stages=0, startup_ok=1, bias_cycles=3072, en_loop_after_run_ns=244, cpu_s=242.3

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2: vreg_final_v=0.49199, vreg_tail_after_ring_mv=0.23303, vreg_settle_us=8.2546, vreg_err_at_ring_pct=0.42563, vreg_unloaded_v=0.49012, vreg_settle_unloaded_us=7.5171, vreg_dip_after_ring_pct=0.42928, ring_first_edge_ns=0.80424, ring_settled_period_ps=603.73, ring_period_err_pct=0.47126, ring_period_err_worst_cycle=5, ring_cycles_run=25, vctrl_at_ring_v=0.31948, vctrl_end_v=0.31948, latched_stages=0, startup_ok=1, bias_cycles=3072, en_loop_after_run_ns=240, cpu_s=243.3

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8: vreg_final_v=0.60456, vreg_tail_after_ring_mv=0, vreg_settle_us=3.6823, vreg_err_at_ring_pct=0.0030727, vreg_unloaded_v=0.60458, vreg_settle_unloaded_us=3.6823, vreg_dip_after_ring_pct=0.035537, ring_first_edge_ns=0.47605, ring_settled_period_ps=343.58, ring_period_err_pct=0.11214, ring_period_err_worst_cycle=5, ring_cycles_run=33, vctrl_at_ring_v=0.38183, vctrl_end_v=0.38183, latched_stages=0, startup_ok=1, bias_cycles=3072, en_loop_after_run_ns=244, cpu_s=240.3

## tuning

Its rows run at 0 and 100 C at every corner, so slow devices at 0 C repeats ss_hot's 0 C run. With a temperature set, signoff sim runs that temperature only; at the passive crossings both temperatures run.

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | range_low | ss_hot temp=0.0 | <= 3 GHz | 1.015 | 1.985 | met | tuning, ss_0C, 10b2855; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_0C | range_high | ss_hot temp=0.0 | >= 4.5 GHz | 4.529 | 0.0292 | met | tuning, ss_0C, 10b2855; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_0C | band_overlap | ss_hot temp=0.0 | >= 10 % | 30.06 | 20.06 | met | tuning, ss_0C, 10b2855; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_0C | band_step | ss_hot temp=0.0 | <= 0.15 V | 0.2127 | -0.0627 | missed | tuning, ss_0C, 10b2855; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_0C | kvco_ratio | ss_hot temp=0.0 | <= 1.5 | 1.014 | 0.4859 | met | tuning, ss_0C, 10b2855; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | range_low | ff_cold temp=100.0 vdd=0.665 | <= 3 GHz | 1.997 | 1.003 | met | tuning, ff_100C_0v665, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | range_high | ff_cold temp=100.0 vdd=0.665 | >= 4.5 GHz | 5.699 | 1.199 | met | tuning, ff_100C_0v665, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | band_overlap | ff_cold temp=100.0 vdd=0.665 | >= 10 % | 54.72 | 44.72 | met | tuning, ff_100C_0v665, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | band_step | ff_cold temp=100.0 vdd=0.665 | <= 0.15 V | 0.138 | 0.012 | met | tuning, ff_100C_0v665, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_100C_0v665 | kvco_ratio | ff_cold temp=100.0 vdd=0.665 | <= 1.5 | 1.08 | 0.4198 | met | tuning, ff_100C_0v665, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | range_low | ff_cold cfac=1.2 rfac=1.2 temp=0 | <= 3 GHz | 0.9899 | 2.01 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | range_low | ff_cold cfac=1.2 rfac=1.2 temp=100 | <= 3 GHz | 1.109 | 1.891 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | range_high | ff_cold cfac=1.2 rfac=1.2 temp=0 | >= 4.5 GHz | 4.107 | -0.3926 | missed | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | range_high | ff_cold cfac=1.2 rfac=1.2 temp=100 | >= 4.5 GHz | 4.372 | -0.1278 | missed | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | band_overlap | ff_cold cfac=1.2 rfac=1.2 temp=0 | >= 10 % | 41.34 | 31.34 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | band_overlap | ff_cold cfac=1.2 rfac=1.2 temp=100 | >= 10 % | 35.98 | 25.98 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | band_step | ff_cold cfac=1.2 rfac=1.2 temp=0 | <= 0.15 V | 0.1794 | -0.0294 | missed | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | band_step | ff_cold cfac=1.2 rfac=1.2 temp=100 | <= 0.15 V | 0.1949 | -0.0449 | missed | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | kvco_ratio | ff_cold cfac=1.2 rfac=1.2 temp=0 | <= 1.5 | 1.153 | 0.3466 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ff_rc1v2 | kvco_ratio | ff_cold cfac=1.2 rfac=1.2 temp=100 | <= 1.5 | 1.213 | 0.2874 | met | tuning, ff_rc1v2, 28eff2a; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | range_low | ss_hot cfac=0.8 rfac=0.8 temp=0 | <= 3 GHz | 1.802 | 1.198 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | range_low | ss_hot cfac=0.8 rfac=0.8 temp=100 | <= 3 GHz | 1.863 | 1.137 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | range_high | ss_hot cfac=0.8 rfac=0.8 temp=0 | >= 4.5 GHz | 5.715 | 1.215 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | range_high | ss_hot cfac=0.8 rfac=0.8 temp=100 | >= 4.5 GHz | 5.6 | 1.1 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | band_overlap | ss_hot cfac=0.8 rfac=0.8 temp=0 | >= 10 % | 45.68 | 35.68 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | band_overlap | ss_hot cfac=0.8 rfac=0.8 temp=100 | >= 10 % | 35.48 | 25.48 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | band_step | ss_hot cfac=0.8 rfac=0.8 temp=0 | <= 0.15 V | 0.1655 | -0.0155 | missed | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | band_step | ss_hot cfac=0.8 rfac=0.8 temp=100 | <= 0.15 V | 0.1953 | -0.0453 | missed | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | kvco_ratio | ss_hot cfac=0.8 rfac=0.8 temp=0 | <= 1.5 | 1.04 | 0.4604 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |
| ss_rc0v8 | kvco_ratio | ss_hot cfac=0.8 rfac=0.8 temp=100 | <= 1.5 | 1.102 | 0.3984 | met | tuning, ss_rc0v8, a083565; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/tuning.tcl, blocks/ring.sp, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |

At ss_0C the bench printed: ss_hot temp=0.0: fmin_ghz=1.0149, fmax_ghz=4.5292, band_overlap_pct=30.065, band_step_max_v=0.2127, kvco_ratio_max=1.0141, kvco_reading_error_pct=0.9, kvco_ghz_per_v=1.6377, kvreg_ghz_per_v=5.868, cpu_core_min=4.78

At ff_100C_0v665 the bench printed: ff_cold temp=100.0 vdd=0.665: fmin_ghz=1.9966, fmax_ghz=5.6989, band_overlap_pct=54.718, band_step_max_v=0.138, kvco_ratio_max=1.0802, kvco_reading_error_pct=0.5571, kvco_ghz_per_v=1.553, kvreg_ghz_per_v=3.9848, cpu_core_min=5.74

At ff_rc1v2 the bench printed: ff_cold cfac=1.2 rfac=1.2 temp=0: fmin_ghz=0.9899, fmax_ghz=4.1074, band_overlap_pct=41.339, band_step_max_v=0.1794, kvco_ratio_max=1.1534, kvco_reading_error_pct=1.6961, kvco_ghz_per_v=1.8658, kvreg_ghz_per_v=7.3022, cpu_core_min=9.09; ff_cold cfac=1.2 rfac=1.2 temp=100: fmin_ghz=1.1095, fmax_ghz=4.3722, band_overlap_pct=35.978, band_step_max_v=0.1949, kvco_ratio_max=1.2126, kvco_reading_error_pct=2.1819, kvco_ghz_per_v=1.5871, kvreg_ghz_per_v=4.4605, cpu_core_min=12.95

At ss_rc0v8 the bench printed: ss_hot cfac=0.8 rfac=0.8 temp=0: fmin_ghz=1.8021, fmax_ghz=5.7149, band_overlap_pct=45.681, band_step_max_v=0.1655, kvco_ratio_max=1.0396, kvco_reading_error_pct=0.6994, kvco_ghz_per_v=1.4567, kvreg_ghz_per_v=6.0346, cpu_core_min=4.19; ss_hot cfac=0.8 rfac=0.8 temp=100: fmin_ghz=1.8635, fmax_ghz=5.5997, band_overlap_pct=35.483, band_step_max_v=0.1953, kvco_ratio_max=1.1016, kvco_reading_error_pct=1.6241, kvco_ghz_per_v=1.1503, kvreg_ghz_per_v=4.2443, cpu_core_min=4

## quadrature

| crossing | row | where | limit | figure | margin | status | run |
|---|---|---|---|---|---|---|---|
| ss_0C | quadrature |  | <= 3 deg |  |  | not measured | quadrature, ss_0C, 3850f60; before this tree's benches/lib/common.tcl, benches/lib/isf.tcl, benches/lib/model.tcl, benches/quadrature.tcl, measure/modelbench.py, measure/quadrature.py, measure/tuning.py |

At ss_0C the run stopped (exit 1): quadrature ss_hot temp=0.0: the command of bench quadrature exited with 3: quadrature: measurement failed: child process exited abnormally; see build/crossings/quadrature/ss_0C/run/spec/quadrature/ss_hot_temp_0.0/command.log

## Least margin of each row

| row | crossing | where | figure | limit | margin | status |
|---|---|---|---|---|---|---|
| band_overlap | ss_0C | ss_hot temp=0.0 | 30.06 | >= 10 % | 20.06 | met |
| band_step | ss_0C | ss_hot temp=0.0 | 0.2127 | <= 0.15 V | -0.0627 | missed |
| bank_step | ff_100C_0v665 | ff_cold temp=100.0 vdd=0.665 | 0.9019 | >= 0.5 | 0.4019 | met |
| kvco_ratio | ff_rc1v2 | ff_cold cfac=1.2 rfac=1.2 temp=100 | 1.213 | <= 1.5 | 0.2874 | met |
| pump_mismatch | ss_rc0v8 | ss_hot cfac=0.8 rfac=0.8 | 9.424 | <= 10 % | 0.576 | met |
| range_high | ff_rc1v2 | ff_cold cfac=1.2 rfac=1.2 temp=0 | 4.107 | >= 4.5 GHz | -0.3926 | missed |
| range_low | ff_100C_0v665 | ff_cold temp=100.0 vdd=0.665 | 1.997 | <= 3 GHz | 1.003 | met |
| regulator_line | ff_rc1v2 | ff_cold cfac=1.2 rfac=1.2 | 32.48 | >= 34 dB | -1.52 | missed (stretch) |
| regulator_psrr_50mhz | ss_rc0v8 | ss_hot cfac=0.8 rfac=0.8 | 29.31 | >= 47 dB | -17.69 | missed (stretch) |
| startup_ok | ff_rc1v2 | ff_cold cfac=1.2 rfac=1.2 | 1 | >= 1 | 0 | met |
| vref_drift | ff_rc1v2 | ff_cold cfac=1.2 rfac=1.2 | 1.759 | <= 1 % | -0.7593 | missed |

## Cost

CPU of each `signoff sim` call (user and system, ngspice with its Tcl bench and Python measurement, one ngspice thread at a time), in core-minutes.

| bench | ss_0C | ff_100C_0v665 | ff_rc1v2 | ss_rc0v8 |
|---|---|---|---|---|
| bias | 0.03 | 0.02 | 0.04 | 0.03 |
| pump | 1.66 | 1.45 | 1.44 | 1.48 |
| bank | 0.27 | 0.13 | 0.28 | 0.23 |
| regulator | 3.88 | 3.85 | 4.75 | 4.78 |
| startup | 4.85 | 4.06 | 4.08 | 4.04 |
| tuning | 4.81 | 5.89 | 22.13 | 8.25 |
| quadrature | 10.04 | not run | not run | not run |
