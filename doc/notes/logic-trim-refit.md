# Refitting the trim after new parameter sets

The gain trim depends on three fitted things: the start-code offset table and the slope table, both fitted from the tt set, and the trim centre. The centre used to be set by hand, so new sets meant a table fit and a separate search for the centre by hand. `python3 -m eldring.trim_fit` now does both in one run of about a minute.

The tables are fitted from tests/cases/model_tt.json as before. With the new tables in the model, the fit then runs the model's bandwidth sweep on tests/cases/model_tt.json, model_ss.json and model_ff.json for every centre within 10 of the present one. It keeps the centre with the largest bandwidth margin, taken as the lowest of the lowest bandwidth over 4 MHz and 8 MHz over the highest at any set. Only centres that calibrate every case of the sweep are candidates, and they must accept the slow crossing's difference of 52 counts at every start code below 200 and every difference from 40 to 160 counts at mid code. Among them, those that keep peaking within 1 dB at every set come first. The centre goes into eldring/trim_tables.py, which the model reads, and into the TRIM_CENTRE defaults of rtl/gain_trim.sv and rtl/eldring_logic.sv. `--centre N` keeps a given centre, `--centre-sets` names other sets, and `--defaults` names other files for the defaults.

On the present sets the fit gives the committed tables back unchanged and centre 79, with 4.36 to 6.20 MHz and 0.88 dB at tt, 4.72 to 7.12 MHz and 0.65 dB at ss, and 4.04 to 6.22 MHz and 0.91 dB at ff (model, build/trimfit_final.log). Without the two range conditions it would pick 86, which gives a wider bandwidth margin but fails a difference of 52 counts at start codes 192 to 199, where the ss sweep already has a case that starts at code 192. Centres 80 to 82 pass the slow crossing but reject 40 counts at mid code.

After new sets arrive, in this order:

1. Write the new sets to tests/cases/model_tt.json, model_ss.json and model_ff.json.
2. Run `python3 -m eldring.trim_fit`.
3. Run `python3 -m pytest -q tests/test_model.py tests/test_logic.py` and `python3 benches/logic.py`.
4. Run `python3 benches/blocks.py --corner tt --model tests/cases/model_tt.json`, and likewise at ss and ff, for the model rows.
