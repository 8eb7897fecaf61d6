* pelgrom.sp: threshold and current spread of many independent devices
* ---------------------------------------------------------------------------

* supply and bias in strong inversion, |Vds| = 0.9 V
Vdd   vdd   0     {vdd}
Vgn   gn    0     1.0
Vdn   dn    0     0.9
Vgp   vdd   gp    1.4
Vdp   vdd   dp    0.9

* devices x<model><size>_<index>, from fit.py
@DEVICES@

.control
* Under a mismatch section every instance of the kit subcircuit draws its
* own AGAUSS, and one operating point gives one sample per device.
op

* bias
let n_vgs = v(gn)
let n_vds = v(dn)
let p_vgs = v(vdd) - v(gp)
let p_vds = v(vdd) - v(dp)
echo "n_vgs = $&n_vgs"
echo "n_vds = $&n_vds"
echo "p_vgs = $&p_vgs"
echo "p_vds = $&p_vds"

* every device
foreach model n p
  foreach size @SIZES@
    foreach index @INDEXES@
      let vth = @m.x{$model}{$size}_{$index}.msky130_fd_pr__{$model}fet_01v8[vth]
      let id  = abs(@m.x{$model}{$size}_{$index}.msky130_fd_pr__{$model}fet_01v8[id])
      let gm  = @m.x{$model}{$size}_{$index}.msky130_fd_pr__{$model}fet_01v8[gm]
      echo "{$model}{$size}_{$index}_vth = $&vth"
      echo "{$model}{$size}_{$index}_id = $&id"
      echo "{$model}{$size}_{$index}_gm = $&gm"
    end
  end
end
.endc
