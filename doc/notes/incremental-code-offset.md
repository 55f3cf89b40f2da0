# Offset of the incremental code

A span of one selection runs from slot 6 of the period of its decision to slot 5 of the next, so the
first integrator's charge at the end of slot 5 of period n, W(n) = c_int x1, is W(n - 1) plus exactly
the charge Q1 or Q2 of the selection made in period n - 1. Summing over a half with the weights N - n
gives, with ideal integrators,

    code / (N (N + 1) / 2) = Q1 / (Q1 - Q2) + 2 (W(0) - mean of W(1) to W(N)) / ((N + 1) (Q1 - Q2))

W(0) holds the residue left by the reset and the charge of slots 0 to 5 of the first period, which
the cleared selection puts on the earlier reference. A half's decoded mean therefore sits off the
balance Q1 / (Q1 - Q2) by a term that falls as 1 / (N + 1). Both halves of a chopped conversion carry
it with the same sign, because the drive and the decision are inverted together, so chopping does not
remove it. The model test `test_framed_mean_keeps_the_free_running_mean` bounds it from the run's peak
x1.

The first OTA's finite gain lets x1 leak through the bridge's chopped conductance and the vcm
resistors, which breaks the identity and adds an error that does not fall with N.

The runs are the model with the command line of the modulator bench's model run at tt on the extracted
core (`signoff sim signoff/pastel_bridge.toml modulator --corner tt`, 2026-12-20), with
`+half_length=N +fast=1` and 16 384 decisions. The figure is the decoded mean less `mu_balance`.

| Integrators | N = 512 | N = 2048 | N = 2048, `+delta_temperature=-40` | N = 2048, `+delta_temperature=40` |
|---|---|---|---|---|
| ideal (gain_first = gain_second = 0) | +4.36e-4 | +1.10e-4 | +0.90e-4 | +1.32e-4 |
| block-run gains (169 and 1708) | +5.54e-4 | +2.23e-4 | +2.10e-4 | +2.39e-4 |

With ideal integrators (N + 1) times the error is 0.224 at N = 512 and 0.225 at N = 2048. The second
OTA's gain alone moves these figures by 4e-6 at most, so the second row is the first OTA's leak. At
N = 2048 the offset is 0.22 K at the slope of 9.95e-4 per kelvin, for the trim to remove, and it
changes by 2.9e-5 over 80 K, which is 0.04 % of the slope.
