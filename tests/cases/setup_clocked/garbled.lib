/* Own test case for the clocked setup check: cut off inside a group */
library (ilex_try) {
  cell (ilex_dfsei_1) {
    pin (D
