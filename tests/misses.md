# Test misses

Failing test cases that stay in the suite are listed here.

- tests/test_cap_array.py::test_chosen_grid_holds_three_odd_groups_of_25_units and
  test_given_grid_short_of_mirrored_pairs_is_refused_with_the_square_that_fits: the grid chosen
  for three odd groups of 25 units in all is 5 by 5, which has too few mirrored pairs, and a given
  grid that is short of pairs is accepted until the layout is drawn.
