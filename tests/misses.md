# Test misses

Failing test cases that stay in the suite are listed here; none fails at present. Mismatches that
a comparison reports without failing are listed after them.

## Bit streams of the stage against the model

The supply bench's 16-period comparison (benches/bits.py) fails only on a mismatch outside the
comparator offset band. These mismatches lie inside it, from signoff sim of the supply bench on
the stage's schematic at commit e94d842 with the comparison of the next commit, which starts the
model from the circuit's own state; at tt there is none.

| corner | period | quantizer | circuit | model | model's quantizer input (LSB) | from the threshold (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 5 | Q22 | +2 | +1 | +1.4702 | 3.6 |
| ss_hot | 6 | Q22 | +1 | +0 | +0.4923 | 0.9 |
| ff_hot | 3 | Q22 | +2 | +1 | +1.4912 | 1.1 |
| ff_hot | 5 | Q22 | +2 | +1 | +1.4889 | 1.4 |
| ff_hot | 6 | Q22 | +0 | +1 | +0.5111 | 1.3 |
| ff_cold | 6 | Q21 | +0 | +1 | +0.5039 | 1.5 |
| ff_cold | 13 | Q21 | +0 | -1 | -0.5135 | 5.4 |
