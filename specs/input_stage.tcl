# input_stage specification

set spec(kit)                ihp-sg13g2   ;# process kit, installed under PDK_ROOT

# Rows 1 and 2
set spec(zin_max_ohm)        50           ;# row 1 limit of |Zin| at 1 MHz
set spec(zin_target_ohm)     30           ;# first cut's Re Zin at tt, leaves margin for the corners
set spec(f_zin_hz)           1e6          ;# frequency of row 1
set spec(span_min_v)         1.5          ;# row 2 Vin,DC span with |Zin| <= 50 ohm
set spec(vdac_nom_v)         2.0          ;# nominal VDAC of row 1, mid span
set spec(vdac_step_v)        0.05         ;# VDAC step of the span sweep
set spec(f_gain_hz)          10e3         ;# frequency of Re Zin and the HG gain in row 2
set spec(tuning_gain_tol)    0.01         ;# row 2 HG gain within this share of its nominal
set spec(tuning_current_tol) 0.10         ;# row 2 HG current within this share of its nominal
set spec(tuning_dc_step_v)   0.01         ;# VDAC step of the tuning bench's dc sweep
set spec(tuning_grid_v)      0.1          ;# VDAC grid of its ac runs
set spec(tuning_edge_v)      0.005        ;# resolution of each bisected edge
set spec(lf_max)             0.93         ;# loop-gain ceiling
set spec(ib_tol)             0.15         ;# IB spread the span must survive, row 4 tolerance

# Supply
set spec(vdd_min_v)          3.0
set spec(vdd_nom_v)          3.3
set spec(vdd_max_v)          3.6

# Rows 3, 5 and 6
set spec(c_hg)               0.125        ;# c_spec of HG, copy current per unit of IB
set spec(c_lg)               0.125        ;# c_spec of LG
set spec(c_trig)             0.125        ;# c_spec of TRIG
set spec(copy_err_max_pct)   2.0          ;# row 6 limit of each branch in a sample
set spec(copy_sigma_k)       2.5          ;# sizing keeps |systematic| + k sigma of each branch within that limit
set spec(copy_step_a)        10e-6        ;# row 3 input step of the copy bench
set spec(idd_budget_ma)      0.85         ;# channel's design budget under row 5's 1.0 mA
set spec(ib_max_a)           500e-6       ;# largest IB the budget allows

# First cut at tt, 27 C
set spec(ib_a)               400e-6       ;# input-stage bias IB
set spec(n_ibd)              10           ;# MIB : MIBD, so bias_ref sinks IB/n
set spec(k_fb)               0.25         ;# M3 : M2, feedback branch current k*IB
set spec(gmid_m1)            14           ;# 1/V, M1 common gate
set spec(l_m1_um)            0.5
set spec(gmid_m4_min)        6            ;# 1/V, search range of M4's gm/ID
set spec(gmid_m4_max)        24           ;# 1/V
set spec(l_m4_um)            1.0
set spec(gmid_mir)           10           ;# 1/V, mirror unit (M2, M3, copies)
set spec(l_mir_um)           2.0
set spec(vds_mir_v)          0.40         ;# mirror drains under their wide-swing cascodes, M2's and MC2's margins alike at tt
set spec(gmid_casc)          18           ;# 1/V, cascodes of M2 and of the copies
set spec(l_casc_um)          0.5
set spec(l_vcas_um)          2.0          ;# vcas diode MCD, long enough for a finger of some um
set spec(vsdsat_pb_v)        0.19         ;# pmos bias units MIBD, MIB, MPC; MIB's sets the top of the span
set spec(l_pb_um)            1.0
set spec(wf_max_um)          10           ;# widest finger the hv model covers
