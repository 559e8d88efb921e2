# Test misses

Failing test cases that stay in the suite are listed here.

- tests/test_mirror_tgate.py::test_cancelling_switch_keeps_its_gate_stacks_clear_of_the_columns,
  at a finger of 0.42 um: the via stacks of the gate routes hang below their straps and come within
  m1.2 of the outer columns. The cell tgate_lvt_min fails m1.2 and met1.2 in the kit's DRC.
