# Wake residue over duty cycles

Made on 2026-12-26 from commit 6810c8a by the model, with parameters from the block decks of the model bench at tt, slow and fast (`signoff sim signoff/neuroamp.toml model`, run folders in `build/records`): extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake.

Residue (mV) from 1 ms after each enable to its end, 100 cycles of 10 ms awake and 90 ms asleep, fL at 100 Hz, with three sigma of the noise sampled at release. The electrode is the bench model (10 kOhm, 2 nF parallel 100 MOhm).

| corner | cycle 1 | cycle 2 | cycle 10 | cycle 100 | worst | single wake |
|---|---|---|---|---|---|---|
| tt | 2.084 | 2.084 | 2.084 | 2.084 | 2.084 | 2.077 |
| slow | 2.046 | 2.046 | 2.046 | 2.046 | 2.046 | 2.040 |
| fast | 2.458 | 2.457 | 2.457 | 2.457 | 2.458 | 2.451 |
