# bias_ref specification

set spec(kit)                ihp-sg13g2   ;# process kit, installed under PDK_ROOT

# Row 4: the nominal of every delivered current is fixed here, never taken from a
# simulation or the datasheet, so that a wrong resistor shows as a deviation. ib_out is IB/n of the input stage:
# IB 225 uA and n 10 in designs/input_stage/sizes.tcl, and the size step fails when they differ.
set spec(i_out_a)            22.5e-6      ;# ib_out, sunk from input_stage's diode MIBD
set spec(i_branch_a)         10e-6        ;# each of ib_hg, ib_lg and ib_trig
set spec(dev_max_pct)        15           ;# row 4 iref_spread and iref_startup, each signed deviation within +-
set spec(nominal_max_pct)    1            ;# row 4 iref_nominal at tt, 27 C, 3.3 V
set spec(out_min_v)          1.8          ;# compliance of ib_out: lowest pin voltage
set spec(branch_min_v)       1.0          ;# compliance of ib_hg, ib_lg and ib_trig

# Supply and temperature of row 4
set spec(vdd_min_v)          3.0
set spec(vdd_nom_v)          3.3
set spec(vdd_max_v)          3.6
set spec(temps_c)            {-40 27 85}

# Project rows of bias_ref: the core's OTA loop, stable and quiet
set spec(pm_min_deg)         45           ;# ref_phase_margin: loop.pm_deg at every corner, 3.0 and 3.6 V
set spec(ripple_max_pct)     1            ;# ref_ripple: iref.ripple_pct

# Budget
set spec(own_max_a)          60e-6        ;# supply current of bias_ref itself, outputs excluded, at tt
set spec(area_max_um2)       7500         ;# bias_ref's share of the channel's 20,000 um2, its MIM over its resistors or devices
set spec(study_gate_area_um2) 1696        ;# MOS gate of the sizes before the mismatch repair, for sizing.md's comparison

# Core (Banba): two pnpMPA branches at 1:N, R1 across each, R2 in series with the N side
set spec(i_core_a)           10e-6        ;# current of each core branch at tt, 27 C; the loop bench's guard nominal
set spec(guard_pct)          30           ;# the loop bench's op must hold the core current within +- of i_core_a, since a fallen-back op can rest far off
set spec(n_pnp)              8            ;# emitter area ratio of Q2 to Q1
set spec(pnp_w_um)           1.0          ;# pnpMPA emitter, the kit's default 2 um2
set spec(pnp_l_um)           2.0
set spec(r_w_um)             1.0          ;# width of R1A, R1B and R2 (rppd)
set spec(r1b_ratio)          0.97         ;# R1B / R1A: VB sits under VA while the pnps are off, so the loop leaves the zero-current state
set spec(v_sense_v)          0.05         ;# drop across RSA and RSB at i_core_a: the core current's sense and the OTA's input lift;
                                          ;# their mismatch moves the core current by (v_sense/(ZB-ZA)/I) times theirs, so the drop is small
set spec(rs_w_um)            2.0          ;# width of RSA and RSB
set spec(flat_temps_c)       {-40 85}     ;# R1/R2 makes the current at tt equal at these temperatures

# Distribution: a pmos-nmos mirror pair, then cascoded nmos sinks
set spec(unit_a)             2.5e-6       ;# current of one nmos mirror unit
set spec(rf_ohm)             200e3        ;# each output's gate-line low-pass: rppd
set spec(rf_w_um)            0.5
set spec(cf_um)              25           ;# and a square MIM of this side
set spec(cc_um)              50           ;# compensation MIM at the OTA output, square side

# Bench loads, as in the channel
set spec(load_branch_w_um)   10           ;# pmos diode to vdd on each of ib_hg, ib_lg and ib_trig
set spec(load_branch_l_um)   1

# Benches
set spec(iref_ramp_s)        10e-6        ;# iref: vdd ramp, then settle, currents read over the last 10 us
set spec(iref_settle_s)      50e-6
set spec(settle_band_pct)    2            ;# iref's settle_us: the core within this of its final current
set spec(settle_max_s)       20e-6        ;# and that within this time after the ramp, at every corner and sample, since the
                                          ;# channel and yield benches pay for every microsecond of ramp on the extracted channel
set spec(startup_ramp_s)     10e-3        ;# startup: 10 ms ramp from 0 V, held 2 ms (row iref_startup)
set spec(startup_hold_s)     2e-3
set spec(startup_step_s)     20e-6        ;# its largest time step
set spec(loop_ramp_s)        10e-6        ;# loop: the op is seeded from this supply ramp, since a lone op can miss the core's state

# MOS devices, sized from the gm/ID tables at tt, 27 C. A low gm/ID and a long L keep the
# current copies' mismatch small: a copy errs by gm/ID times sigma(VT), and sigma(VT)
# falls as 1/sqrt(W L).
set spec(gmid_src)           3            ;# 1/V, pmos sources of the core, MPD, MP3, MP4, MSF and the tail MPT
set spec(l_src)              10           ;# um
set spec(gmid_pair)          20           ;# OTA input pair MPA and MPB at half a mirror unit each: the offset falls with its area
set spec(l_pair)             4
set spec(gmid_load)          10           ;# OTA load MNA and MNB
set spec(l_load)             10
set spec(v_degen_v)          0.2          ;# drop across the loads' source resistors RDA and RDB, and MND's RDD: they divide
                                          ;# the loads' VT mismatch by 1 + gm/ID times the drop
set spec(rd_w_um)            0.5
set spec(l_mnd)              2            ;# MND, sized to sit at the loads' VGS over an equal drop, so the OTA has no systematic offset
set spec(gmid_mir)           4            ;# nmos mirror units of MN0 and the outputs
set spec(l_mir)              10
set spec(gmid_casc)          12           ;# their cascodes
set spec(l_casc)             0.5
set spec(vds_mir_v)          0.55         ;# mirror drains under the cascodes: above the units' VDSsat at gm/ID 4
set spec(l_vcas)             8            ;# cascode bias diode MCD
# Start-up: MSF copies the pmos sources into RSU, and MSN on RSU's drop holds st low once
# the core current nears its nominal; until then the weak pull-up MSP lifts st, and the
# injector MSI pulls vp down. MSN's switching VGS spans about 0.47 to 0.68 V over the
# corners and temperatures, so with v_start_v at the op the start-up turns off at 0.5 to
# 0.8 of the core current, whatever RSU's corner, since both go as 1/R.
set spec(msf_units)          2            ;# MSF's current at the op, in mirror units
set spec(v_start_v)          1.2          ;# drop across RSU at the op: MSN's gate
set spec(rsu_w_um)           0.5
set spec(msp_w_um)           0.5
set spec(msp_l_um)           40
set spec(msn_w_um)           1
set spec(msn_l_um)           2
set spec(msi_w_um)           0.5
set spec(msi_l_um)           10
set spec(start_min_ratio)    0.5          ;# the start-up's threshold against the core current, at every corner and temperature:
set spec(start_max_ratio)    0.85         ;# at least half, so no state under it rests; and far enough under 1 that st sits
                                          ;# near vss at the op and MSI injects nothing
# Offset budget: the size step fails when the predicted mismatch sigma of an output at tt,
# 27 C exceeds this. Row iref_mismatch judges 40 chips at the eight res bcs conditions,
# whose outputs sit near +11 %, so about 4 points are left: at 1 % an output fails the row
# about half the time and at 0.7 % about 3 %.
set spec(sigma_max_pct)      0.7

# Candidate B, the beta multiplier, studied for comparison
set spec(beta_k)             4            ;# MB2 : MB1
set spec(beta_gmid)          12           ;# MB1 at i_core_a
set spec(beta_l)             4
