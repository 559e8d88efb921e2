# Test misses

Failing test cases that stay in the suite are listed here.

- tests/test_mirror_tgate.py::test_mirror_unit_below_the_kit_minimum_names_the_unit_and_its_split
  and test_mirror_unit_whose_fingers_fall_off_the_grid_names_the_unit_and_its_split: the mirror's
  messages name the finger width, which the caller never gave, and not the unit W and its split.
