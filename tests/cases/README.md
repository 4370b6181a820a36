# Test cases

`parameters_typical.json`, `parameters_slow.json` and `parameters_fast.json` are generated files. Each is the `parameters.json` that the `model` bench (`benches/model.py`) writes from its block runs, copied unchanged from `signoff sim signoff/kentri.toml model --corner CORNER` on the circuits of commit e4a6541. Run the bench again and copy its file over to renew one, and update the searched codes in `tests/test_model.py` if they move.

`flow_timing_slow.log` and `flow_drc.rpt` are typed by hand in the form that the flow bench's timing session and OpenROAD's DRC check write, with made-up counts, for the report parsers in `tests/test_flow.py`.
