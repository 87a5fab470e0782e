# Nulling device for the Miller branch (proposal, before it is built)

The block is the two-stage Miller OTA of the plan. Its Miller capacitor CC (cap_mim_m3_1) sits between the
first-stage output x and the output vout, and the right-half-plane zero gm6/Cc costs 6 to 10 degrees of phase at the
unity-gain frequency. The proposal puts a series nulling device in the Miller branch and biases its gate so that its
on-resistance follows 1/gm6 over process, temperature and supply.

## Circuit

| Device | Kind | Drain | Gate | Source | Body | Role |
|---|---|---|---|---|---|---|
| MZ | nfet_01v8_lvt | cz | zg | x | vss | nulling device, in triode with VDS = 0 at DC |
| MZA | pfet_01v8_lvt | zg | ibias | vdd | vdd | bias source, mirrors M8 as M5 and M7 do |
| MZG | nfet_01v8_lvt | zg | zg | zr | vss | gate diode, a replica of MZ |
| MZR | nfet_01v8_lvt | zr | zr | vss | vss | replica of one M6 finger at M6's current density |
| CC | cap_mim_m3_1 | top plate on cz | | bottom plate on vout | | Miller capacitor, unchanged |

No DC current flows in MZ, so its source and drain both sit at x = VGS6. MZR runs one M6 finger (W 1 um, the length of
M6) at the current density of M6, so zr = VGS(MZR) tracks x over the corners, and MZ's gate-source voltage equals MZG's
VGS. MZ and MZG have the same body-source voltage, so their thresholds move together. The resistance is then

    Rz = 1 / (k'z (W/L)z (VGS(MZG) - VT)),   VGS(MZG) - VT = sqrt(2 I_MZA / (k'z (W/L)g))

and the zero moves to s = 1 / (Cc (1/gm6 - Rz)), into the left half plane once Rz > 1/gm6. The sizer sets Rz gm6 near
1.5 at typical, between 1 (zero at infinity) and 1 + Cout/Cc (zero on the second pole).

## First sizing to be read

| Device | W per finger um | L um | Fingers | Current |
|---|---|---|---|---|
| MZA | 2 | 2 | 2 | 1.25 uA (M8 is 4 fingers at 2.5 uA) |
| MZR | 1 | as M6 (0.5) | 1 | 1.25 uA, about M6's 1.2 uA per finger |
| MZG | 1 | 1 | 1 | 1.25 uA |
| MZ | 1 | 0.5 | chosen for Rz gm6 = 1.5 at typical | none at DC |

The branch costs 1.25 uA of the 150 uA supply limit. The layout puts MZA with the output row's pfets and MZ, MZG and
MZR with the sink row's nfets, with MZ beside the Miller capacitor's top-plate contact.
