# Test misses

Failing test cases that stay in the suite are listed here; none fails at present. Mismatches that
a comparison reports without failing are listed after them.

## Bit streams of the stage against the model

The supply bench's 16-period comparison (benches/bits.py) fails only on a mismatch outside the
comparator offset band. These mismatches lie inside it, from signoff sim of the supply bench on
the stage's schematic at commit ce9221c; at tt there is none.

| corner | period | quantizer | circuit | model | model's quantizer input (LSB) | from the threshold (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 11 | Q22 | -2 | -1 | -1.4951 | 0.6 |
| ss_hot | 13 | Q22 | -2 | -1 | -1.4928 | 0.9 |
| ff_hot | 11 | Q22 | -2 | -1 | -1.4951 | 0.6 |
| ff_cold | 3 | Q22 | +1 | +2 | +1.6251 | 15.3 |
| ff_cold | 5 | Q22 | +1 | +2 | +1.6228 | 15.0 |
| ff_cold | 6 | Q22 | +1 | +2 | +1.6450 | 17.7 |
| ff_cold | 11 | Q22 | -2 | -1 | -1.4951 | 0.6 |
| ff_cold | 13 | Q22 | -2 | -1 | -1.4928 | 0.9 |
