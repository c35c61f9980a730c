# Design failures

One short note for each design failure met, with its cause and its fix. Each
names the run that showed it (schematic level unless said).

## DAC half step 0.52 LSB instead of 0.50
- Seen: the first cut of `dacstr` moved 0.915 mV (0.52 LSB) at freeze in a
  DC run of the string at tt (a scratch deck like benches/dac.sp).
- Cause: the half units were sized as half a unit plus the estimated 25 ohm of
  their shorting switch; the 40 um switch has less than that, and res_high_po's
  head resistance made the piece longer than its length alone says.
- Fix: half unit l = 2.92 um (cells/gen_dacstr.py); benches/dac.sp now shows
  0.495..0.499 LSB at codes 8, 64 and 119 at tt.
