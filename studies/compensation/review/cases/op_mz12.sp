* nulling branch operating point, unity feedback, output at vcm and vcm plus and minus 0.1 V
.param ibias = 2.5e-06
.param cload = 2e-12
vdd vdd 0 {vdd}
.nodeset v(vout)={vdd - 0.8} v(vcm)={vdd - 0.8}
ib ibias 0 {ibias}
xdut vinp vout vout vcm ibias vdd 0 integrator_ota
cl vout 0 {cload}

* hold the input off vcm by the shift
vshift vinp vcm dc 0

.control
let nf6 = 81
let nfz = 12
let cc = @c.xdut.xcc1.c1[capacitance]
print cc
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
  let vcm_$tag = v(vcm)
  let x_$tag = v(xdut.x)
  let cz_$tag = v(xdut.cz)
  let zg_$tag = v(xdut.zg)
  let zr_$tag = v(xdut.zr)
  let gm6_$tag = nf6 * @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id6_ua_$tag = nf6 * @m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let rz_$tag = 1 / (nfz * @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[gds])
  let rzgm6_$tag = rz_$tag * gm6_$tag
  let vgsz_$tag = @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vthz_$tag = @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vovz_$tag = vgsz_$tag - vthz_$tag
  let vdsz_$tag = @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsatz_$tag = @m.xdut.xmz_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vovg_$tag = @m.xdut.xmzg_1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xmzg_1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vsda_$tag = v(vdd) - v(xdut.zg)
  let vdsata_$tag = abs(@m.xdut.xmza_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sata_$tag = vsda_$tag - vdsata_$tag
  let ida_ua_$tag = -@m.xdut.xmza_1.msky130_fd_pr__pfet_01v8_lvt[id] * 2e6
  let vgsr_$tag = v(xdut.zr)
  let zero_mhz_$tag = 1 / (2 * pi * cc * (1 / gm6_$tag - rz_$tag)) / 1e6
  let idd_ua_$tag = -i(vdd) * 1e6
  print vout_$tag vcm_$tag x_$tag cz_$tag zg_$tag zr_$tag gm6_$tag id6_ua_$tag rz_$tag rzgm6_$tag
  print vgsz_$tag vthz_$tag vovz_$tag vdsz_$tag vdsatz_$tag vovg_$tag vsda_$tag vdsata_$tag sata_$tag ida_ua_$tag zero_mhz_$tag idd_ua_$tag
end
.endc
.end
