# 804: 20 conversions a code left 0.3 LSB of sampling noise in the DNL

Seen: with etal.model_tables.nominal() tables and a noise of 0.37 mV (0.15 LSB), a 20-a-code
histogram of the model read worst DNL 0.35 LSB and INL 0.23 LSB; without noise 0.05 and 0.03.
Cause: each code's edges move with the noise draw, which gives a count a code of about 20 a
standard deviation near 1.8 (DNL sigma 0.09 LSB, 0.3 LSB worst over 1022 codes).
Fix: benches/model.py runs 100 conversions a code (about 20 s of Verilator), which leaves about
0.04 LSB sigma; the noise-free known-answer tests keep 20.
Guard: the dnl and inl rows; etal/tests/test_model.py (nominal and 1 LSB step histograms).
