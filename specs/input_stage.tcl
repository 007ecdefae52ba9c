# Specification of the regulated common-gate input stage, as the sizing tool reads it.
# Figures come from the SiPM front-end specification (signoff/sipm_afe.limits.toml);
# the design starting point at the end is the designers' first cut, which the tool sizes.
# Every value is a plain number in the unit its key names.

set spec(kit)               ihp-sg13g2   ;# process kit; only kits under PDK_ROOT are served

# Rows 1 and 2 of the specification
set spec(zin_max_ohm)       50      ;# row 1: |Zin| at 1 MHz
set spec(zin_target_ohm)    30      ;# first cut's Re Zin at tt: corners move Lf and gm1 (design review F2)
set spec(f_zin_hz)          1e6     ;# row 1 is judged at 1 MHz
set spec(span_min_v)        1.5     ;# row 2: Vin,DC span with |Zin| <= 50 ohm
set spec(vdac_nom_v)        2.0     ;# nominal VDAC setting of row 1, mid span
set spec(vdac_step_v)       0.05    ;# VDAC step of the span evaluation (tuning bench's ac step)
set spec(lf_max)            0.93    ;# loop-gain ceiling, design review F2
set spec(ib_tol)            0.15    ;# IB spread that the span must survive (row 4 tolerance)

# Supply
set spec(vdd_min_v)         3.0
set spec(vdd_nom_v)         3.3
set spec(vdd_max_v)         3.6

# Rows 3, 5 and 6
set spec(c_hg)              0.125   ;# c_spec: HG copy current per unit of input-stage current
set spec(c_lg)              0.125   ;# c_spec of LG
set spec(c_trig)            0.125   ;# c_spec of TRIG
set spec(copy_err_max_pct)  2.0     ;# row 6: every branch within 2 % in a sample
set spec(idd_budget_ma)     0.85    ;# architecture budget under row 5's 1.0 mA
set spec(ib_max_a)          500e-6  ;# largest IB the budget allows

# Design starting point (first cut, sized at tt, 27 C)
set spec(ib_a)              400e-6  ;# input-stage bias IB
set spec(n_ibd)             10      ;# MIB : MIBD, so bias_ref sinks IB/n
set spec(k_fb)              0.25    ;# M3 : M2, feedback branch current k*IB
set spec(gmid_m1)           14      ;# 1/V, M1 common gate
set spec(l_m1_um)           0.5
set spec(gmid_m4_min)       6       ;# 1/V, range in which the first cut seeks M4's gm/ID
set spec(gmid_m4_max)       24      ;# 1/V
set spec(l_m4_um)           1.0
set spec(gmid_mir)          10      ;# 1/V, mirror unit (M2, M3, copies)
set spec(l_mir_um)          2.0
set spec(gmid_casc)         18      ;# 1/V, copy cascodes
set spec(l_casc_um)         0.5
set spec(gmid_pb)           8       ;# 1/V, pmos bias units MIBD, MIB
set spec(l_pb_um)           1.0
set spec(wf_max_um)         10      ;# widest finger the hv model covers
