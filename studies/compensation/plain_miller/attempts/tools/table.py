# Per-corner table of schematic figures against the prediction
import csv
import json
import sys
from pathlib import Path

folder = Path(sys.argv[1])
values = {}
for row in csv.DictReader(open(folder / "sim" / "spec" / "values.csv")):
    values.setdefault(row["where"], {})[row["row"]] = float(row["value"])
predicted = json.loads((folder / "predicted.json").read_text())
offsets = json.loads((folder / "offset" / "offset.json").read_text()) if (folder / "offset" / "offset.json").exists() else {}
print("| Corner | Gain dB | UGBW MHz | PM deg | IDD uA | Predicted PM, MIM low / nom | Predicted UGBW, MIM high / nom | "
      "Offset 3 sigma mV (sigma) | Predicted offset mV (sigma) |")
print("|---|---|---|---|---|---|---|---|---|")
for corner, row in values.items():
    low, nom = predicted["mim"][corner], predicted["nom"][corner]
    offset = offsets.get(corner)
    measured = f"{offset['vos_mv']:.2f} ({offset['sigma_mv']:.2f})" if offset else "not run"
    print(f"| {corner} | {row['gain']:.2f} | {row['unity_gain_bandwidth']:.2f} | {row['phase_margin']:.2f} | "
          f"{row['supply_current']:.2f} | {low['pm_deg']:.2f} / {nom['pm_deg']:.2f} | {low['ugbw_mhz']:.2f} / "
          f"{nom['ugbw_mhz']:.2f} | {measured} | {low['vos_mv']:.2f} ({low['sigma_mv']:.2f}) |")

# Worst of each row
print()
for name, sense in (("gain", min), ("unity_gain_bandwidth", min), ("phase_margin", min), ("supply_current", max)):
    corner = sense(values, key=lambda key: values[key][name])
    print(f"worst {name}: {values[corner][name]:.2f} at {corner}")
if offsets:
    corner = max(offsets, key=lambda key: offsets[key]["vos_mv"])
    print(f"worst offset measured: {offsets[corner]['vos_mv']:.2f} at {corner} of {', '.join(offsets)}")
