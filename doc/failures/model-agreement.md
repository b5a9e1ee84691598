# Model agreement and the shape of the trim transfer

The model bench (`python3 -m elba.model_bench`, bench `model`) gives the real-number model seven trim bit weights, and the model adds them as a straight binary sum. The transistors' trim transfer is not straight. It is an S, because the auxiliary pair compresses towards the ends of the DAC's swing: at tt the trim bench gives a mean step of 124.1 uV over the whole range and 127.6 uV at the major carry (`signoff sim signoff/elba.toml trim --corner tt --samples 0`, trim_lsb_uv and trim_step_mid_uv). A binary sum can follow the S only to within a fraction of a step, so a plant can land one code apart in the two searches whatever the weights are. The row allows that one code.

The first version measured each weight from code 0, with the bit alone. Those are the steps at the compressed lower end, so the model's steps were too small above mid-scale and its search overshot there.

| Attempt | Weights | code_error at tt | Where it missed |
|---|---|---|---|
| 1 | each bit alone from code 0 | 2 | +3 mV plant: model 89, transistors 87; +6 mV: 114 against 112 |
| 2 | bits 0 to 5 toggled alone from code 0 and from mid-scale (64), the mean of the two; bit 6 from code 0 to 64 | 1 | -3 mV: 39 against 40; +3 mV: 88 against 87 |

Both runs are `signoff sim signoff/elba.toml model --corner tt -j 2 --samples 0`. With attempt 1 the bit 0 weight was 118.0 uV and bits 0 to 5 added up to 7.62 mV against 8.00 mV for bit 6 alone, so the model's step at the major carry came out at 378 uV where the trim bench gives 127.6 uV. With attempt 2 the bit 0 weight is 123.2 uV at tt.

The bench keeps attempt 2. `signoff sim signoff/elba.toml model --corner C -j 1 --samples 0` gives a code_error of 1 at each of the five corners:

| Corner | code_error | Plants that differ by one code |
|---|---|---|
| tt | 1 | -3 mV, +3 mV |
| ss_cold | 1 | -6 mV, -3 mV |
| ss_hot | 1 | +3 mV |
| ff_cold | 1 | -6 mV, +3 mV, +6 mV |
| ff_hot | 1 | -6 mV, -3 mV |

The two plants at the 63/64 boundary give 63 and 64 in both searches at every corner. The row is met, but with no code to spare. A model with a smooth trim transfer (for example a third-order term fitted to the two weight sets) would remove most of the remaining step, and would need a change of the model's interface.
