# Input-referred noise spectra

Made on 2026-12-26 from commit 6810c8a by the model, with parameters from the block decks of the model bench at tt, slow and fast (`signoff sim signoff/neuroamp.toml model`, run folders in `build/records`): extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake.

Input-referred noise density (nV/sqrt(Hz)) with the inputs AC-grounded, from the model at three tunes, and the channel's own .noise at its 1 Hz tune (model bench's channel deck, transistors). The model's tunes come from the xn chain's conductance against vt at zero current, and its chains carry the block decks' net input current.

## tt

| frequency (Hz) | model, fL 1 Hz | model, fL 10 Hz | model, fL 100 Hz | channel, fL 1 Hz |
|---|---|---|---|---|
| vt (V) | 0.331 | 0.494 | 0.688 | 0.329 |
| 0.1 | 1.48e+05 | 1.49e+05 | 1.64e+05 | 1.32e+05 |
| 0.2 | 5.58e+04 | 5.67e+04 | 6.41e+04 | 5.03e+04 |
| 0.5 | 1.66e+04 | 1.71e+04 | 2.01e+04 | 1.53e+04 |
| 1 | 7.15e+03 | 7.42e+03 | 9.01e+03 | 6.73e+03 |
| 2 | 3.31e+03 | 3.46e+03 | 4.27e+03 | 3.17e+03 |
| 5 | 1.34e+03 | 1.39e+03 | 1.71e+03 | 1.31e+03 |
| 10 | 733 | 759 | 904 | 723 |
| 20 | 432 | 443 | 506 | 430 |
| 50 | 238 | 241 | 260 | 239 |
| 100 | 161 | 162 | 169 | 162 |
| 200 | 113 | 114 | 116 | 114 |
| 500 | 75.5 | 75.6 | 76.2 | 76 |
| 1000 | 58.8 | 58.8 | 59 | 59.1 |
| 2000 | 48.5 | 48.6 | 48.6 | 48.7 |
| 5000 | 41.3 | 41.3 | 41.3 | 41.3 |
| 10000 | 38.6 | 38.6 | 38.6 | 38.6 |
| 20000 | 37.2 | 37.2 | 37.2 | 37.1 |
| 10 Hz to 5 kHz (uVrms) | 4.78 | 4.82 | 5.06 | 4.70 |

## slow

| frequency (Hz) | model, fL 1 Hz | model, fL 10 Hz | model, fL 100 Hz | channel, fL 1 Hz |
|---|---|---|---|---|
| vt (V) | 0.394 | 0.543 | 0.687 | 0.393 |
| 0.1 | 7.62e+04 | 7.85e+04 | 1.01e+05 | 6.19e+04 |
| 0.2 | 2.94e+04 | 3.08e+04 | 4.13e+04 | 2.46e+04 |
| 0.5 | 9.17e+03 | 9.84e+03 | 1.39e+04 | 8.07e+03 |
| 1 | 4.16e+03 | 4.52e+03 | 6.51e+03 | 3.81e+03 |
| 2 | 2.06e+03 | 2.24e+03 | 3.2e+03 | 1.95e+03 |
| 5 | 935 | 999 | 1.34e+03 | 910 |
| 10 | 564 | 591 | 741 | 557 |
| 20 | 363 | 373 | 435 | 362 |
| 50 | 216 | 219 | 236 | 217 |
| 100 | 151 | 152 | 159 | 152 |
| 200 | 108 | 109 | 111 | 109 |
| 500 | 72.5 | 72.6 | 73.1 | 72.9 |
| 1000 | 56.1 | 56.2 | 56.3 | 56.3 |
| 2000 | 45.9 | 45.9 | 45.9 | 45.8 |
| 5000 | 38.5 | 38.5 | 38.5 | 38.3 |
| 10000 | 35.7 | 35.7 | 35.7 | 35.4 |
| 20000 | 34.2 | 34.2 | 34.2 | 33.9 |
| 10 Hz to 5 kHz (uVrms) | 4.39 | 4.43 | 4.64 | 4.31 |

## fast

| frequency (Hz) | model, fL 1 Hz | model, fL 10 Hz | model, fL 100 Hz | channel, fL 1 Hz |
|---|---|---|---|---|
| vt (V) | 0.048 | 0.274 | 0.797 | 0.048 |
| 0.1 | 1.99e+05 | 2.01e+05 | 2.15e+05 | 1.66e+05 |
| 0.2 | 7.91e+04 | 7.98e+04 | 8.68e+04 | 6.84e+04 |
| 0.5 | 2.55e+04 | 2.58e+04 | 2.86e+04 | 2.32e+04 |
| 1 | 1.16e+04 | 1.18e+04 | 1.32e+04 | 1.09e+04 |
| 2 | 5.51e+03 | 5.61e+03 | 6.33e+03 | 5.29e+03 |
| 5 | 2.19e+03 | 2.23e+03 | 2.51e+03 | 2.13e+03 |
| 10 | 1.13e+03 | 1.15e+03 | 1.29e+03 | 1.11e+03 |
| 20 | 614 | 623 | 687 | 608 |
| 50 | 299 | 302 | 323 | 298 |
| 100 | 188 | 189 | 198 | 188 |
| 200 | 126 | 127 | 130 | 127 |
| 500 | 82.3 | 82.4 | 83.2 | 82.7 |
| 1000 | 64.2 | 64.2 | 64.5 | 64.5 |
| 2000 | 53.6 | 53.6 | 53.7 | 53.8 |
| 5000 | 46.3 | 46.3 | 46.3 | 46.4 |
| 10000 | 43.7 | 43.7 | 43.7 | 43.8 |
| 20000 | 42.3 | 42.3 | 42.3 | 42.4 |
| 10 Hz to 5 kHz (uVrms) | 5.77 | 5.80 | 6.08 | 5.66 |

