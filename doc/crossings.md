# ETAL crossings

## 1. What is run

The locked corners pair fast transistors with fast passives and slow with slow. The crossings
below pair them the other way, and take each extreme corner at the other supply. Each block's
shortest bench runs once at each crossing, outside CI, with `make crossings`
(benches/crossings.py): gm, stab, startup, cmp_delay, headroom and lsu as in the sign-off
configuration, and trim_here, conv's trim search with one 1.3 V frame at the code it picks
(benches/trim.py --here). The script copies signoff/etal.toml into build/crossings/ with each
crossing as a [[corner]] and runs `signoff sim` there, three runs at a time, one core each.

The eight crossings are the following.

| crossing | process | temperature | rppd, cap_cmim | VDDA | VDDD |
|---|---|---|---|---|---|
| ss_0c_wcs_3v0 | ss | 0 C | wcs | 3.0 V | 1.08 V |
| ss_0c_wcs_3v6 | ss | 0 C | wcs | 3.6 V | 1.08 V |
| ff_85c_bcs_3v0 | ff | 85 C | bcs | 3.0 V | 1.32 V |
| ff_85c_bcs_3v6 | ff | 85 C | bcs | 3.6 V | 1.32 V |
| ff_85c_wcs_3v0 | ff | 85 C | wcs | 3.0 V | 1.32 V |
| ff_85c_wcs_3v6 | ff | 85 C | wcs | 3.6 V | 1.32 V |
| ss_0c_bcs_3v0 | ss | 0 C | bcs | 3.0 V | 1.08 V |
| ss_0c_bcs_3v6 | ss | 0 C | bcs | 3.6 V | 1.08 V |

ss_0c_wcs_3v0 is the locked slow corner and ff_85c_bcs_3v6 the locked fast corner. Their rows
run in CI as well, and they were run here again on the present design so that every crossing
has its figures from one run. The lsu bench sweeps VDDA and VDDD itself (both supplies at both
ends), so it runs at the 3.0 V crossing of each pair only. Rows that the configuration holds
at some corners only (headroom_buffer, held at slow) are printed at the other crossings but
not judged there.

The buffer is simulated from its drawn layout (build/layout/etal_buf.gds from `make layout`,
extracted with capacitance only) in every run; the other blocks are schematics. In run 1 of
section 2 that netlist was Magic's, with one device a layout unit (139 MOSFETs); in run 2 it
was the merged netlist of doc/failures/406 (`make extract`), the same circuit with each
transistor's units as one device, which the configuration now uses.
signoff prints each row's status as "met on the schematic" although etal_buf ran from its
extraction. The hold bench (etal_smp) and the whole conversion bench (conv, etal_tmux) are not
run at the crossings. The trim_here frame converts one level through every block. The rows of
conv, hold, noise, power, drift and offset stay at the locked corners, and the mismatch rows at
typical, except gm_ratio_mismatch, which was also run at four crossings (section 4).

## 2. Results

Two runs make the figures below, both with `make all` first and then benches/crossings.py on a
copy of the tree:

1. 2026-12-25 13:20, `ETAL_WORKERS=3 python3 benches/crossings.py --config signoff/etal.toml
   --out build/crossings`, every bench at all eight crossings: 52 runs, 44.9 minutes of wall
   time, 127 core-minutes. etal_cmp then had the 8u/4u mirror and XCO2 of doc/failures/503.
2. 2026-12-25 14:42, at commit 85d0378, `ETAL_WORKERS=8 python3 benches/crossings.py --config
   signoff/etal.toml --out build/crossings --benches cmp_delay,headroom,trim_here`, all eight
   crossings: 24 runs, 5 minutes of wall time, 31 core-minutes. etal_cmp has its 4u/2u mirror
   again (doc/failures/503), as landed.
3. 2026-12-25, after the fix of doc/failures/504 to the headroom deck, `ETAL_WORKERS=8 python3
   benches/crossings.py --config signoff/etal.toml --out build/cx3 --benches headroom`, all
   eight crossings: 8 runs, 4 core-minutes.

The gm, stab, startup and lsu columns come from run 1. The comparator enters gm and stab only
as a load on the buffer, through its input pairs, which are the same in both runs, and startup
and lsu do not hold it. The cmp_delay column comes from run 2, the headroom column from run 3
(the same figures as run 2 wherever run 2 had them).

The table gives signoff's figure for each row at each crossing, with the limits in the first
line. Every row shown was met.

| crossing | gm_ratio | phase_margin (deg) | startup (us) | cmp_delay / change (ns) | headroom ramp / buffer (LSB), comparator (ns) | level shifters |
|---|---|---|---|---|---|---|
| limit | 1.4 max | 55 min | 20 max | 60 / 12 max | 0.1 / 0.05 max (slow only), 12 max | lsu_ok, lsd_ok = 1 |
| ss_0c_wcs_3v0 | 1.262 | 76.2 | 10.88 | 45.6 / 5.7 | 0.027 / 0.0003, 0.001 | all 4 supply pairs work |
| ss_0c_wcs_3v6 | 1.275 | 76.2 | 10.96 | 46.7 / 5.6 | 0.043 / 0.0018, 0.88 | (3.0 V run) |
| ff_85c_bcs_3v0 | 1.354 | 72.0 | 10.68 | 45.4 / 4.7 | 0.038 / 0.0016, 2.26 | all 4 |
| ff_85c_bcs_3v6 | 1.353 | 71.9 | 10.75 | 47.7 / 5.8 | 0.054 / 0.0189, 0.17 | (3.0 V run) |
| ff_85c_wcs_3v0 | 1.289 | 73.8 | 11.29 | 52.6 / 5.8 | 0.039 / 0.0009, 3.14 | all 4 |
| ff_85c_wcs_3v6 | 1.288 | 73.7 | 11.37 | 55.0 / 6.8 | 0.059 / 0.0490 (not judged), 0.11 | (3.0 V run) |
| ss_0c_bcs_3v0 | 1.247 | 74.3 | 10.47 | 40.6 / 5.3 | 0.029 / 0.0003, 0.010 | all 4 |
| ss_0c_bcs_3v6 | 1.267 | 74.2 | 10.51 | 41.4 / 5.0 | 0.042 / 0.0023, 0.98 | (3.0 V run) |

The smallest margins are cmp_delay at ff with wcs (55.0 ns at 3.6 V, 5 ns inside the limit)
and gm_ratio at ff with bcs (1.354, 0.046 inside). Against the first crossing run of 2026-12-25
11:06 (section 5), gm_ratio at ff with bcs rose from 1.321 to 1.354 and the buffer's error
change at ff_85c_wcs_3v6 fell from 0.156 to 0.049 LSB, both with the buffer's new loads.

## 3. The trim at each crossing

The trim search picks the lowest code whose ramp reaches 2.6 V within 1040 clocks of its
release. The table gives that code, its clocks and those of the code below, the codes left on
each side, and the 1.3 V frame at the code (`function` is |code(1.3 V) - 502|, limit 50 LSB).

The figures are from run 2; run 1 picked the same codes with the same clocks, and codes of
1.3 V within 1 LSB of them.

| crossing | code picked | its clocks | the code below | codes to spare (below, above) | code(1.3 V) | function (LSB) |
|---|---|---|---|---|---|---|
| ss_0c_wcs_3v0 | 11 | 1000.2 | 1048.2 | 11, 4 | 478 | 24 |
| ss_0c_wcs_3v6 | 11 | 995.9 | 1043.7 | 11, 4 | 476 | 26 |
| ff_85c_bcs_3v0 | 4 | 1010.8 | 1059.4 | 4, 11 | 482 | 20 |
| ff_85c_bcs_3v6 | 4 | 1005.6 | 1054.0 | 4, 11 | 480 | 22 |
| ff_85c_wcs_3v0 | 14 | 1015.7 | 1065.3 | 14, 1 | 485 | 17 |
| ff_85c_wcs_3v6 | 14 | 1010.0 | 1059.4 | 14, 1 | 483 | 19 |
| ss_0c_bcs_3v0 | 1 | 1011.9 | 1061.4 | 1, 14 | 482 | 20 |
| ss_0c_bcs_3v6 | 1 | 1007.4 | 1056.7 | 1, 14 | 480 | 22 |

The slowest crossings (ff with wcs) pick code 14, 2.3 to 2.9 % inside the limit, and keep code
15 to spare. The fastest (ss with bcs) pick code 1, with code 0 1.6 to 2.0 % outside the limit,
and keep code 0 to spare. crossing_trim_spare is met at every crossing with one code at both
ends, and crossing_function at every crossing with 26 LSB at worst. Before the ratio trim, ff
with wcs at 85 C ran out at code 15 (28.6 mV/us against 32.0), and conv there read `function`
54 LSB (design review of the first landing, RV-1).

## 4. Buffer gm over mismatch at the crossings

gm_ratio_mismatch is locked at typical only. The gm bench was run with its 10 fixed-seed
mismatch samples at four crossings, with `signoff sim build/crossings/etal-crossings.toml gm
--corner CROSSING --samples 10 -j 1 --out build/gm_mm/CROSSING` (2026-12-25 14:01 to 14:10, one
core each, the buffer extracted as in run 1 of section 2, 44 runs and 17 core-minutes). The table gives the nominal
figure, the range over the samples, and the margin of the worst sample to the limit of 1.4.

| crossing | nominal | over 10 samples | sigma | worst sample | margin to 1.4 |
|---|---|---|---|---|---|
| ff_85c_wcs_3v0 | 1.289 | 1.278 to 1.300 | 0.007 | 1.300 (sample 1) | 0.100 |
| ff_85c_bcs_3v0 | 1.354 | 1.301 to 1.363 | 0.019 | 1.363 (sample 8) | 0.037 |
| ss_0c_wcs_3v6 | 1.275 | 1.275 to 1.299 | 0.007 | 1.299 (sample 1) | 0.101 |
| ss_0c_bcs_3v0 | 1.247 | 1.238 to 1.258 | 0.006 | 1.258 (sample 1) | 0.142 |

The worst sample of the four crossings is 1.363 at ff_85c_bcs_3v0, 0.037 (2.7 %) inside the
limit, and gm_ratio_mismatch is met at all four. Fast transistors with fast passives at 3.0 V
give the largest nominal ratio (1.354) and the widest spread, with the lowest gm at 0.1 V in
every sample. Fast transistors with slow passives at 3.0 V read 1.300 at worst.

## 5. Failures and what was done

Run 1 and run 3 of section 2 had no failed run and no missed row. Run 2 had one failed run:

- headroom at ss_0c_wcs_3v6: the deck's DC sweep of the buffer (its second part) found no
  operating point. Newton's iteration, gmin and source stepping failed, and then ngspice's
  transient operating point stopped with "timestep too small" on etal_bias's loop node
  (xbias.nb). The ramp part of the deck had run. Run 1, with the other comparator, read 0.043
  and 0.0018 LSB and 1.08 ns there. An explicit transient operating point of 10 us in 100 ns
  steps before the sweep (optran) failed at every crossing tried, and was taken out again. A
  .nodeset of the second bias's loop nodes mended it (doc/failures/504): run 3 reads 0.043 /
  0.0018 LSB and 0.88 ns there, and the same figures as run 2 at the other seven crossings.

The first crossing run
(2026-12-25 11:06, `ETAL_WORKERS=2 python3 benches/crossings.py --crossings ...` at the six
crossings other than the locked corners, 39 runs, 80 core-minutes, on the schematic with
etal_ramp's ratio trim and the older comparator and buffer) had two findings, which are kept
here.

- trim_here at ff_85c_bcs_3v0 failed in that run. The ramp run at code 4 stopped with "timestep
  too small" in the bias's start-up (doc/failures/502). The trim deck now holds the step to
  10 ns over the first 6 us. The same crossing's trim search ran through in both runs of
  section 2 (code 4 in 1010.8 clocks).
- headroom_buffer at ff_85c_wcs_3v6 read 0.156 LSB in that run. The row holds at slow only. At
  3.6 V the buffer's PMOS pair hands over between 2.5 and 2.73 V, an offset step of the
  linearity budget (DR-4) and not a loss of headroom. It is printed and not judged. With the
  buffer's present loads, drawn and extracted, it reads 0.049 LSB there.

In run 1, benches/crossings.py marked headroom_buffer "not judged" at every
crossing, ss_0c_wcs_3v0 included, although that crossing is the slow corner where the row
holds; signoff judged it met there (0.0003 LSB). The script now judges a row limited to some
corners at a crossing that equals one of them in process, temperature, passives and VDDA.

## 6. The project rows that keep the crossing

A [[corner]] per crossing would run every row there (a third more CI time). The project keeps
two rows on a cheap command bench instead, benches/trim.py, at the slow and fast corners: the
corner's transistors, temperature and supplies with the rppd and cap_cmim corners of the other
end (ss with bcs at 3.0 V, ff with wcs at 3.6 V). The bench walks the trim from the code
expected there (1 and 14), which takes two ramp runs when it is right, and converts one frame of
1.3 V at the code it finds. trim_cross_spare requires a code to spare on both sides, and
function_cross holds |code(1.3 V) - 502| within 50 LSB. At those two crossings the run of
section 3 found codes 1 and 14, which is where the walk starts.
