* Solver tolerances of the whole-macro benches (included by each deck that uses them).
* With PD high the pads float: each one's 10 nH bond, its die capacitance and its 50 pF load form
* a lossless tank, and the core inputs' edges ring it, and the die rails, at microvolts. Under the
* default charge tolerance (1e-14 C) the solver follows those rings at 2-30 ps steps through the
* whole of every power-down. chgtol = 1 pC lets it step over them; abstol = 1 nA and
* vntol = 100 uV stay far under the smallest figure read (uA of bias and supply current, mV of
* rail and pad voltage). At tt the wake, power-event and supply benches read every figure within
* 0.5 % of the default tolerances (doc/design-notes.md, Benches and logic).
.option chgtol=1e-12 abstol=1e-9 vntol=1e-4
