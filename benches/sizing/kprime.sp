* kprime.sp: square-law figures of both devices against current density
* ---------------------------------------------------------------------------

* supply and gate sweep, |Vgs| = v(sweep)
Vdd   vdd   0     {vdd}
Vsw   sweep 0     0
Egn   gn    0     sweep 0  1
Egp   vdd   gp    sweep 0  1

* drains at |Vds| = 0.6 V
Vdn   dn    0     0.6
Vdp   vdd   dp    0.6

XN    dn    gn    0    0    sky130_fd_pr__nfet_01v8 w=2 l=2
XP    dp    gp    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=2

.control
* saved sweep vectors
save v(sweep) v(dn) v(dp) v(vdd)
foreach model n p
  foreach figure id gm gds vdsat cgg
    save @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[$figure]
  end
end
dc Vsw 0 1.8 1m

* drain bias
let n_vds = v(dn)[0]
let p_vds = v(vdd)[0] - v(dp)[0]
echo "n_vds = $&n_vds"
echo "p_vds = $&p_vds"

foreach model n p
  * geometry
  let w   = @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[w]
  let l   = @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[l]
  echo "{$model}_w = $&w"
  echo "{$model}_l = $&l"

  * sweep vectors
  let density = abs(@m.x{$model}.msky130_fd_pr__{$model}fet_01v8[id]) / (w / l) * 1e6
  let gm      = @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[gm]
  let gds     = @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[gds]
  let vdsat   = abs(@m.x{$model}.msky130_fd_pr__{$model}fet_01v8[vdsat])
  let cgg     = @m.x{$model}.msky130_fd_pr__{$model}fet_01v8[cgg]

  * figures at each density, in uA per square from fit.py
  foreach target @DENSITIES@
    meas dc at_vgs   find v(sweep) when density=$target
    meas dc at_gm    find gm       when density=$target
    meas dc at_gds   find gds      when density=$target
    meas dc at_vdsat find vdsat    when density=$target
    meas dc at_cgg   find cgg      when density=$target
    echo "{$model}_vgs_$target = $&at_vgs"
    echo "{$model}_gm_$target = $&at_gm"
    echo "{$model}_gds_$target = $&at_gds"
    echo "{$model}_vdsat_$target = $&at_vdsat"
    echo "{$model}_cgg_$target = $&at_cgg"
  end
end
.endc
