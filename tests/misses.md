# Test misses

Failing test cases that stay in the suite are listed here.

- tests/test_mirror_tgate.py::test_single_finger_switch_keeps_its_gate_bars_clear_of_the_dummies,
  at L 0.15 um and 0.165 um: a gate bar over one finger shorter than 0.17 um is widened to 0.33 um
  and comes within poly.2 of the dummy fingers beside it. The cell tgate_min fails poly.2 in the
  kit's DRC under signoff run signoff/primitives.toml.
- tests/test_mirror_tgate.py::test_cancelling_switch_keeps_its_gate_stacks_clear_of_the_columns,
  at a finger of 0.42 um: the via stacks of the gate routes hang below their straps and come within
  m1.2 of the outer columns. The cell tgate_lvt_min fails m1.2 and met1.2 in the kit's DRC.
