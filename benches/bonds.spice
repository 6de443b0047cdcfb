* Bonds and loads of every whole-macro bench that takes the package of benches/package.spice,
* without the board supplies (vdd_board and vccd come from the deck).

* PAD BONDS AND LOADS
LDQ0 dq0 load0 10n
LDQ1 dq1 load1 10n
CLOAD0 load0 0 50p
CLOAD1 load1 0 50p

* SHARED STACK BONDS, AMMETERS AT EACH PAD'S OWN PINS
LVSS vss_die 0 10n
VI_VSSIO0 vssio0 vss_die 0
VI_VSSIO1 vssio1 vss_die 0
LVDD vdd_board vdd_die 10n
VI_VDDIO0 vdd_die vddio0 0
VI_VDDIO1 vdd_die vddio1 0

* QUIET BONDS
VI_VDDIOQ vdd_board vddq_bond 0
LVDDQ vddq_bond vddio_q 10n
LVSSQ vssio_q 0 10n
