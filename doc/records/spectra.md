# Input-referred noise spectra

Made on 2026-12-26 from commit 1278f99 with uncommitted changes by the model, with parameters from the block decks of the model bench at tt, slow and fast (`signoff sim signoff/neuroamp.toml model`, run folders in `build/records`): extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake.

## tt

Input-referred density (nV/sqrt(Hz)), inputs AC-grounded; the channel's own .noise at its 1 Hz tune beside it (model bench's channel deck).

| fL target (Hz) | vt (V) | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz | 1000 Hz | 10000 Hz | 20000 Hz | 10 Hz to 5 kHz (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.331 | 2.38e+06 | 1.04e+04 | 733 | 161 | 58.8 | 38.6 | 37.2 | 4.78 |
| 10 | 0.497 | 2.38e+06 | 1.06e+04 | 759 | 162 | 58.8 | 38.6 | 37.2 | 4.82 |
| 100 | 0.705 | 2.38e+06 | 1.17e+04 | 904 | 169 | 59 | 38.6 | 37.2 | 5.06 |
## slow

Input-referred density (nV/sqrt(Hz)), inputs AC-grounded; the channel's own .noise at its 1 Hz tune beside it (model bench's channel deck).

| fL target (Hz) | vt (V) | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz | 1000 Hz | 10000 Hz | 20000 Hz | 10 Hz to 5 kHz (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.394 | 1.93e+06 | 7.4e+03 | 565 | 151 | 56.1 | 35.7 | 34.2 | 4.39 |
| 10 | 0.544 | 1.93e+06 | 7.61e+03 | 591 | 152 | 56.2 | 35.7 | 34.2 | 4.43 |
| 100 | 0.690 | 1.93e+06 | 8.93e+03 | 741 | 159 | 56.3 | 35.7 | 34.2 | 4.64 |
## fast

Input-referred density (nV/sqrt(Hz)), inputs AC-grounded; the channel's own .noise at its 1 Hz tune beside it (model bench's channel deck).

| fL target (Hz) | vt (V) | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz | 1000 Hz | 10000 Hz | 20000 Hz | 10 Hz to 5 kHz (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.049 | 2.55e+06 | 1.41e+04 | 1.13e+03 | 188 | 64.2 | 43.7 | 42.3 | 5.77 |
| 10 | 0.276 | 2.55e+06 | 1.43e+04 | 1.15e+03 | 189 | 64.2 | 43.7 | 42.3 | 5.80 |
| 100 | 0.815 | 2.55e+06 | 1.55e+04 | 1.29e+03 | 198 | 64.5 | 43.7 | 42.3 | 6.08 |

## Failures

- tt: spectrum known from 0.1 to 19952.6 Hz only
- slow: spectrum known from 0.1 to 19952.6 Hz only
- fast: spectrum known from 0.1 to 19952.6 Hz only
