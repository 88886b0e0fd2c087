# Model records

`make model-records` runs the model bench's block runs (`python3 tools/teklo_model.py records` through `signoff sim benches/model.toml model_records`) at each corner, one after another, writes the parameter file of rtl/teklo_vco.sv as params-CORNER.txt, and runs the model in Icarus at 41 points of Vtune from 0 to vcc (curve-CORNER.csv). The whole circuit is not run. A point whose tank does not start has no wake-up time.

| Corner | Run | Supply and temperature | Block runs (CPU min) | Netlists |
|---|---|---|---|---|
| tt | 2026-12-25 20:26 UTC | 1.2 V, 27 C | 2.87 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ss_hot | 2026-12-25 20:28 UTC | 1.08 V, 125 C | 2.80 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ss_cold | 2026-12-25 20:30 UTC | 1.08 V, -40 C | 3.61 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ff_cold | 2026-12-25 20:32 UTC | 1.32 V, -40 C | 3.35 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
| ff_hot | 2026-12-25 20:34 UTC | 1.32 V, 125 C | 2.96 | teklo_bias extracted by the project, teklo_comparator schematic, teklo_detector schematic, teklo_follower schematic, teklo_pair extracted by Magic, teklo_varactors extracted by the project |
