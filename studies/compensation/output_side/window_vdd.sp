* output-side nulling device, gate on vdd, channel conductance against gm6
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vinp vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}

* hold the input off vcm by the shift
vshift vinp vcm dc 0

* one probe finger a length, drain and source on vout, so no current flows and VDS is zero
xz15 vout vdd vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz35 vout vdd vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz50 vout vdd vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz100 vout vdd vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz200 vout vdd vout 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
let nf6 = 81
foreach shift -0.1 0 0.1
  alter vshift dc = $shift
  op
  * name the result by the shift
  if $shift < 0
    set tag = low
  else
    if $shift > 0
      set tag = high
    else
      set tag = mid
    end
  end
  let vout_$tag = v(vout)
  let vgs_$tag = v(vdd) - v(vout)
  let vth_$tag = @m.xz50.msky130_fd_pr__nfet_01v8_lvt[vth]
  let gm6_$tag = nf6 * @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g15_$tag = @m.xz15.msky130_fd_pr__nfet_01v8_lvt[gds]
  let g35_$tag = @m.xz35.msky130_fd_pr__nfet_01v8_lvt[gds]
  let g50_$tag = @m.xz50.msky130_fd_pr__nfet_01v8_lvt[gds]
  let g100_$tag = @m.xz100.msky130_fd_pr__nfet_01v8_lvt[gds]
  let g200_$tag = @m.xz200.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cgg50_$tag = @m.xz50.msky130_fd_pr__nfet_01v8_lvt[cgg]
  print vout_$tag vgs_$tag vth_$tag gm6_$tag g15_$tag g35_$tag g50_$tag g100_$tag g200_$tag cgg50_$tag
end
.endc
.end
