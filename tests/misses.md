# Test misses

Failing test cases that stay in the suite are listed here; none fails at present. Mismatches that
a comparison reports without failing are listed after them.

## Bit streams of the stage against the model

The supply bench's 16-period comparison (benches/bits.py) fails only on a mismatch outside the
comparator offset band. These mismatches lie inside it, from the supply bench at its 1 ns largest
step in the every-landing sign-off run of a clean clone at commit 38398b8, with the model
started from the circuit's own state; at tt and ss_cold there is none.

| corner | period | quantizer | circuit | model | model's quantizer input (LSB) | from the threshold (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 3 | Q22 | +2 | +1 | +1.4752 | 3.0 |
| ss_hot | 5 | Q22 | +2 | +1 | +1.4728 | 3.3 |
| ss_hot | 6 | Q22 | +1 | +0 | +0.4950 | 0.6 |
| ff_hot | 3 | Q22 | +2 | +1 | +1.4876 | 1.5 |
| ff_hot | 6 | Q22 | +1 | +2 | +1.5074 | 0.9 |
| ff_cold | 4 | Q22 | +1 | +2 | +1.5138 | 1.7 |
| ff_cold | 6 | Q21 | +1 | +0 | +0.4966 | 1.4 |
| ff_cold | 9 | Q22 | -1 | +0 | -0.4526 | 5.8 |
