* gm/ID against current density at tt, 27 C, |VDS| = 0.4 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vgn gn 0 0.5
vdn dn 0 0.4
XN05 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1
vgp gp 0 -0.5
vdp dp 0 -0.4
XP075 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=0.75 W=2 nf=1
XP1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
.control
foreach v 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7
  alter vgn dc = $v
  alter vgp dc = -$v
  op
  echo "vgs $v n05 $&@m.xn05.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xn05.msky130_fd_pr__nfet_01v8_lvt[gm] n1 $&@m.xn1.msky130_fd_pr__nfet_01v8_lvt[id] $&@m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm] p075 $&@m.xp075.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xp075.msky130_fd_pr__pfet_01v8_lvt[gm] p1 $&@m.xp1.msky130_fd_pr__pfet_01v8_lvt[id] $&@m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]"
end
.endc
.end
