* ---------------------------------------------------------------------------
* trim_lines.inc  trim code sources of the AC and transient decks
* ---------------------------------------------------------------------------
* Nominal RC (code 6) until bench/trim_search.inc has found the part's own
* code and set trimbit0 to trimbit3.

.param trimbit0 = 0 trimbit1 = 1 trimbit2 = 1 trimbit3 = 0
vtrim0 trim0d 0 {vdd * trimbit0}
vtrim1 trim1d 0 {vdd * trimbit1}
vtrim2 trim2d 0 {vdd * trimbit2}
vtrim3 trim3d 0 {vdd * trimbit3}
