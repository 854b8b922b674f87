# 005: the ramp slope drifted 9 % on a chip trimmed once

Seen: drift bench (trim searched at 27 C and 3.3 V, code kept) at the fast corner: at 85 C and
VDDA 3.6 V the ramp took 9.3 % longer to 2.6 V and 2.5 V read 1023; at 3.0 V the ramp did not
reach 2.6 V within its 1100-clock window. Cut down: etal_bias alone at tt: ib_ramp fell 9.5 %
from 27 C, 3.3 V to 85 C, 3.0 V and rose 4.7 % at 0 C, 3.6 V. Cause: I = Vgs/R with MN1 near
IC = 1 (W/L 2.5 at 2 uA), whose Vgs falls about 1 mV/K, over rppd, which barely moves (+0.017 %/K).
Fix: MN1 at its zero-temperature-coefficient density (W/L 1/8 at 2 uA, Vgs 1.2 V, R1 600 kOhm,
output copies resized): ib_ramp then moves -0.7 to +1.3 % over 0 to 85 C and 3.0 to 3.6 V at tt.
The slower start of the new loop (6 us) was fixed with a weaker MS2 and the compensation cap on
vdda. Guard: the project rows fixed_trim_top and fixed_trim_slope on the drift bench.
