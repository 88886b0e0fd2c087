# Model records

`make model-records` runs the model bench's block runs (`python3 tools/teklo_model.py records` through `signoff sim benches/model.toml model_records`) at each corner, one after another, writes the parameter file of rtl/teklo_vco.sv as params-CORNER.txt, and runs the model in Icarus at 41 points of Vtune from 0 to vcc (curve-CORNER.csv). The whole circuit is not run. A point whose tank does not start has no wake-up time.

| Corner | Run | Supply and temperature | Block runs (CPU min) | Netlists |
|---|---|---|---|---|
| tt | 2026-12-26 05:24 UTC | 1.2 V, 27 C | 4.92 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ss_hot | 2026-12-26 05:26 UTC | 1.08 V, 125 C | 3.56 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ss_cold | 2026-12-26 05:29 UTC | 1.08 V, -40 C | 5.04 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ff_cold | 2026-12-26 05:33 UTC | 1.32 V, -40 C | 4.59 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ff_hot | 2026-12-26 05:35 UTC | 1.32 V, 125 C | 3.90 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
