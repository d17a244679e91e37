# THD against output amplitude

Made on 2026-12-26 from commit 6810c8a by the model, with parameters from the block decks of the model bench at tt, slow and fast (`signoff sim signoff/neuroamp.toml model`, run folders in `build/records`): extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake.

THD of a 1 kHz tone against its output amplitude, fL at 1 Hz, 10 pF load, harmonics 2 to 9.

| output (Vpp) | tt (%) | slow (%) | fast (%) |
|---|---|---|---|
| 0.1 | 0.00318 | 0.00361 | 0.00338 |
| 0.2 | 0.00618 | 0.00699 | 0.00671 |
| 0.3 | 0.00888 | 0.0101 | 0.0104 |
| 0.4 | 0.0113 | 0.0129 | 0.0146 |
| 0.5 | 0.0138 | 0.0156 | 0.0193 |
| 0.6 | 0.0167 | 0.0183 | 0.025 |
| 0.7 | 0.0204 | 0.0214 | 0.032 |
| 0.8 | 0.0256 | 0.0274 | 0.0418 |
| 0.9 | 0.0364 | 0.0737 | 0.0565 |
| 1.0 | 0.0897 | 0.404 | 0.0876 |
