# input_stage tuning bench

# Write tuning bench schematic and deck
proc ::input_stage::tuning_bench {sp sizes {schdir ""} {benchdir ""}} {
    set seeds [bench_seeds $sp $sizes]
    return [bench_files tuning "Vin,DC span of input_stage over VDAC" "dc 0 ac 1" \
                [bench_params $sp $sizes $seeds] [seeded $sp $sizes [tuning_control $sp $seeds]] $schdir $benchdir]
}

# Write the seed of the tuning bench's nodesets
# An op at the nominal VDAC, started from the tool's nodesets, gives this corner's own
# voltages of the seeded nets, and alterparam and reset move every nodeset onto them. At
# fs, -40 C the tool's nodesets (tt, 27 C) left the op at VDAC 2.9 V to gmin stepping.
# reset clears ngspice's iteration count, so the seed op prints its own.
proc ::input_stage::seed_control {seeds} {
    set t "* Seed the nodesets from this corner's op at the nominal VDAC\nop\nset seedplot = \$curplot\nsetplot const\n"
    foreach {name node v} $seeds {
        append t "let seed_$name = {\$seedplot}.v($node)\n"
    }
    foreach {name node v} $seeds {
        append t "alterparam ns_$name = \$&seed_$name\n"
    }
    append t "destroy \$seedplot\nrusage totiter\nreset\n"
    return $t
}

# Write tuning control section
# One dc sweep of VDAC gives Vin and the HG current. An ac run at the nominal VDAC gives
# the reference gain, then ac runs on a grid of VDAC find the counted steps, and each
# change between grid points is bisected to the edge resolution. A step whose HG current
# is already out of tolerance gets no ac run. A step counts where
# |Zin(f_zin)| <= zmax, Re Zin(f_lo) > 0, and the HG gain at f_lo and the HG current are
# within their tolerances of the nominal values. range_v is the widest Vin span of
# counted steps, and monotonic is 1 when Vin rises at every dc step inside it.
proc ::input_stage::tuning_control {sp seeds} {
    set map {}
    foreach {key value} [list \
            zmax [dict get $sp zin_max_ohm] \
            gtol [dict get $sp tuning_gain_tol] \
            itol [dict get $sp tuning_current_tol] \
            grid [dict get $sp tuning_grid_v] \
            res [dict get $sp tuning_edge_v] \
            dcstep [dict get $sp tuning_dc_step_v] \
            flo [dict get $sp f_gain_hz] \
            fzin [dict get $sp f_zin_hz]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "tuning bench: $key is '$value', not a positive number"
        }
        lappend map @$key@ $value
    }
    lappend map @head@ [control_head] @seed@ [seed_control $seeds] @tail@ [control_tail]
    return [string map $map {@head@
@seed@
* Read supply and nominal VDAC
op
set opplot = $curplot
setplot const
let t_vdd = {$opplot}.v(vdd_src)
let t_vnom = {$opplot}.v(vdac_src)
destroy $opplot

* Sweep VDAC for Vin and HG current
let t_dcstep = @dcstep@
dc vdac 0 $&t_vdd $&t_dcstep
set dcplot = $curplot
setplot const
let sw_vdac = {$dcplot}.v(vdac_src)
let sw_vin = {$dcplot}.v(in)
let sw_ihg = -{$dcplot}.i(vhg)
destroy $dcplot
let sw_n = length(sw_vdac)

* Set limits of a counted step
let t_zmax = @zmax@
let t_gtol = @gtol@
let t_itol = @itol@
let t_grid = @grid@
let t_res = @res@

* Set loop state
* Comparisons use gt, lt, ge, le, eq and ne, because < and > redirect in control lines.
foreach name t_gnom t_inom t_iok t_k t_mode t_good t_gprev t_vprev t_vinprev t_lo t_hi t_glo t_vinlo t_vinhi t_gk t_vk t_vink t_vinstart t_close t_end t_vinend t_best t_runs t_done t_i t_f t_ihg t_vin t_zr t_zm t_gain
  let $name = 0
end
let t_v = t_vnom
let t_nominal = 1
let t_nk = floor(t_vdd / t_grid + 1e-6)
let t_start = -1
let t_bstart = -1
let t_bend = -1

while t_done eq 0
  * Interpolate dc sweep at t_v
  let t_i = floor(t_v / t_dcstep + 1e-9)
  if t_i gt sw_n - 2
    let t_i = sw_n - 2
  end
  let t_f = (t_v - sw_vdac[t_i]) / (sw_vdac[t_i + 1] - sw_vdac[t_i])
  let t_ihg = sw_ihg[t_i] + t_f * (sw_ihg[t_i + 1] - sw_ihg[t_i])
  let t_vin = sw_vin[t_i] + t_f * (sw_vin[t_i + 1] - sw_vin[t_i])

  * Run ac at t_v unless the HG current already rules the step out
  * Near vdd the input bias source leaves saturation, and there Newton does not
  * always reach the op from the seeded nodesets.
  let t_iok = 1
  if t_nominal eq 0
    let t_iok = abs(t_ihg / t_inom - 1) le t_itol
  end
  if t_iok eq 1
    * Only the first and last of the three points are read.
    alter vdac dc = $&t_v
    ac lin 3 @flo@ @fzin@
    let t_zr = real(v(in))[0]
    let t_zm = mag(v(in))[2]
    let t_gain = mag(i(vhg))[0]
    destroy $curplot
    let t_runs = t_runs + 1
  end

  if t_nominal eq 1
    * Keep nominal gain and current, then start the grid at 0 V
    let t_gnom = t_gain
    let t_inom = t_ihg
    let t_nominal = 0
    let t_v = 0
  else
    let t_good = t_iok and (t_zm le t_zmax) and (t_zr gt 0) and (abs(t_gain / t_gnom - 1) le t_gtol)
    if t_mode eq 0
      if t_k gt 0 and t_good ne t_gprev
        * Start bisecting between grid points
        let t_mode = 1
        let t_lo = t_vprev
        let t_vinlo = t_vinprev
        let t_glo = t_gprev
        let t_hi = t_v
        let t_vinhi = t_vin
        let t_gk = t_good
        let t_vk = t_v
        let t_vink = t_vin
      else
        if t_k eq 0 and t_good eq 1
          let t_start = t_v
          let t_vinstart = t_vin
        end
        let t_gprev = t_good
        let t_vprev = t_v
        let t_vinprev = t_vin
      end
    else
      if t_good eq t_glo
        let t_lo = t_v
        let t_vinlo = t_vin
      else
        let t_hi = t_v
        let t_vinhi = t_vin
      end
      if t_hi - t_lo le t_res + 1e-9
        * Open or close stretch at edge
        if t_glo eq 1
          let t_close = 1
          let t_end = t_lo
          let t_vinend = t_vinlo
        else
          let t_start = t_hi
          let t_vinstart = t_vinhi
        end
        let t_mode = 0
        let t_gprev = t_gk
        let t_vprev = t_vk
        let t_vinprev = t_vink
      end
    end

    * Step to next point
    if t_mode eq 1
      let t_v = (t_lo + t_hi) / 2
    else
      let t_k = t_k + 1
      if t_k gt t_nk
        let t_done = 1
        if t_gprev eq 1
          let t_close = 1
          let t_end = t_vprev
          let t_vinend = t_vinprev
        end
      else
        let t_v = t_k * t_grid
      end
    end

    * Keep widest stretch
    if t_close eq 1
      if t_vinend - t_vinstart gt t_best
        let t_best = t_vinend - t_vinstart
        let t_bstart = t_start
        let t_bend = t_end
      end
      let t_close = 0
      let t_start = -1
    end
  end
end

* Check Vin rises over widest stretch
let t_mono = 0
if t_bstart ge 0
  let t_mono = 1
  let t_i = 0
  while t_i lt sw_n - 1
    if sw_vdac[t_i] ge t_bstart - 1e-9 and sw_vdac[t_i + 1] le t_bend + 1e-9
      if sw_vin[t_i + 1] le sw_vin[t_i]
        let t_mono = 0
      end
    end
    let t_i = t_i + 1
  end
end

let range_v = t_best
let monotonic = t_mono
let span_vdac_lo = t_bstart
let span_vdac_hi = t_bend
let gain_nom = t_gnom
let ihg_nom = t_inom
let ac_runs = t_runs
print range_v
print monotonic
print span_vdac_lo
print span_vdac_hi
print gain_nom
print ihg_nom
print ac_runs
@tail@}]
}
