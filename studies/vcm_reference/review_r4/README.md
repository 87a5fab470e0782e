# Review of reference R4 on the provisional sizing

The scripts run on the netlist of build/provisional/sizing2.toml. Make it first, from the repository root:
`.venv/bin/ansatz-sizer netlist --sizing build/provisional/sizing2.toml --out build/studies/vcm_reference/review_r4/net`.
Runs go to build/studies/vcm_reference/review_r4/runs and decks to .../decks. Every command runs from this folder.

- `python3 window.py all`: vcm, level, buffer offset, margins at vcm and vcm +/- 0.1 V, swept window (window_all.txt)
- `python3 mismatch.py sf_cold_low,fs_hot_low,ss_hot_low`: 30 mismatch copies, vcm spread, window, input offset (mismatch_out.txt)
- `python3 level_parts.py sf_cold_low,ss_hot_low,fs_hot_low`: mismatch of the level devices alone (level_parts_out.txt)
- `python3 sensitivity.py sf_cold_low,ss_hot_low,fs_hot_low`: vcm change per 1 % of the MLN and MLS currents
- `python3 startup.py ss_cold_low,sf_cold_low,fs_hot_low,ss_hot_low,ff_hot_high,typical all 1`: supply ramp and forced nodes (startup_out.txt)
- `python3 loop.py all 3`: buffer loop through MB2 and local loop through CFF, sampling capacitor on and off (loop_out.txt)
- `python3 vcm_load.py all 4`: vcm_load with tight tolerances, periods 3 to 20 (vcm_load_out.txt)
- `python3 benches.py psrr,noise,supply,swing,ac,loop,slew,vcm_pin all 4`: block benches (benches_out.txt)
- `python3 filter.py all`: MRN and MRP resistance, filter corner and attenuation at 4.096 MHz (filter_out.txt)
