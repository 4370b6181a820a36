# Test cases

`parameters_typical.json`, `parameters_slow.json` and `parameters_fast.json` are generated files. Each is the `parameters.json` that the `model` bench (`benches/model.py`) writes from its block runs, copied unchanged from `signoff sim signoff/kentri.toml model --corner CORNER` on the circuits of commit e4a6541. Run the bench again and copy its file over to renew one, and update the searched codes in `tests/test_model.py` if they move.

The `logic_power_*` files are short samples typed by hand in the shape of the tools' reports, for the parsers of the logic power bench (`benches/logic_power.py`). `logic_power_stat.json` follows Yosys's `stat -json`, `logic_power_sta.txt` OpenSTA's `report_activity_annotation` and `report_power -format json`, and the two `logic_power_tb_*` files the gate-level testbench's output when it locks and when it stops on a failure.

`flow_timing_slow.txt` and `flow_drc.rpt` are typed by hand in the form that the flow bench's timing session and OpenROAD's DRC check write, with made-up counts, for the report parsers in `tests/test_flow.py`.

`tables_typed.json` is typed by hand and measured by nothing. It stands for the tables that the model takes from the block runs at typical (the detector and pump's charge against skew, fb's delay by modulus and C2 at ctrl), so that `tests/test_spur_budget.py` has a table to load before measured ones exist. Its note gives the formula its charges were typed from. The tests load every `tables_*.json` here, each with the `parameters_CORNER.json` of the corner it names.

`tables_typical.json`, `tables_slow.json` and `tables_fast.json` are generated files, copied unchanged from the block runs of the skew sweep, the divider's delay by modulus and C2 at ctrl. Their `generator` and `run` keys name the script and the bench run that wrote it.
