# input_stage specification

set spec(kit)                ihp-sg13g2   ;# process kit, installed under PDK_ROOT

# Rows 1 and 2
set spec(zin_max_ohm)        50           ;# row 1 limit of |Zin| at 1 MHz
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
set spec(idd_budget_ma)      0.85         ;# channel's design budget under row 5's 1.0 mA, at ff, 3.6 V and IB + ib_tol
set spec(iref_own_a)         60e-6        ;# bias_ref's own supply current, outputs excluded, counted in the budget
set spec(ib_branch_a)        10e-6        ;# each of ib_hg, ib_lg and ib_trig, sunk by bias_ref and counted in the budget
set spec(copy_sigma_max_pct) 0.7          ;# row 6: largest sigma of a branch's copy error
set spec(copy_sys_max_pct)   0.2          ;# row 6: largest systematic copy error of a branch
set spec(n_ibd)              10           ;# MIB : MIBD, so bias_ref sinks IB/n

# Search
# Every combination of these values is a candidate. Lf is close to (gm/ID)1 / (gm/ID)4,
# because M2 and M3 share the mirror's gm/ID, so M4 takes (gm/ID)1 / r for each r of
# search_lf_ratio. The mirror unit takes, at each gm/ID, the shortest L whose copies meet
# copy_sigma_max_pct, and M3 is k times its units, so L3 is the mirror's L.
set spec(search_ib_a)        {200e-6 225e-6 250e-6 275e-6 300e-6 325e-6 350e-6 375e-6 400e-6}
set spec(search_k)           {0.125 0.25 0.5}
set spec(search_gmid_m1)     {12 14 16 18 20 22}
set spec(search_l_m1_um)     {0.4 0.5 0.6}
set spec(search_lf_ratio)    {0.80 0.83 0.86 0.89}
set spec(search_l_m4_um)     {0.5 1 2}
set spec(search_gmid_mir)    {8 10 12}
set spec(search_l_mir_um)    {1 1.5 2 3 5}
set spec(w_m1_max_um)        2500         ;# widest M1, whose capacitance on in, x and n2 sets the bandwidth
set spec(search_full)        20           ;# candidates of the screen that get the check at every corner
set spec(search_confirm)     5            ;# candidates of that check that ngspice confirms

# Fixed parts
set spec(vds_mir_v)          0.40         ;# mirror drains under their wide-swing cascodes, M2's and MC2's margins alike at tt
set spec(gmid_casc)          18           ;# 1/V, cascodes of M2 and of the copies
set spec(l_casc_um)          0.5
set spec(l_vcas_um)          2.0          ;# vcas diode MCD, long enough for a finger of some um
set spec(vsdsat_pb_v)        0.19         ;# pmos bias units MIBD, MIB, MPC; MIB's sets the top of the tuning span
set spec(l_pb_um)            1.0
set spec(wf_max_um)          10           ;# widest finger the hv model covers
