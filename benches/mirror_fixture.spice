* ══════════════════════════════════════════════════════════════════════════
* mirror_fixture.spice
* Select drivers, bias and mirror with a held output
* ══════════════════════════════════════════════════════════════════════════
* Parameters set by the deck: code, iin.

* ─── Selects of the range code ─────────────────────────────────────────────
.param si0   = {(code - 7 > 0) ? vdd : 0}
.param si1   = {(code - 7 > 1) ? vdd : 0}
.param si2   = {(code - 7 > 2) ? vdd : 0}
.param si3   = {(code - 7 > 3) ? vdd : 0}
.param si4   = {(code - 7 > 4) ? vdd : 0}
.param so0   = {(7 - code > 0) ? vdd : 0}
.param so1   = {(7 - code > 1) ? vdd : 0}
.param so2   = {(7 - code > 2) ? vdd : 0}
.param so3   = {(7 - code > 3) ? vdd : 0}
.param so4   = {(7 - code > 4) ? vdd : 0}
.param so5   = {(7 - code > 5) ? vdd : 0}
.param so6   = {(7 - code > 6) ? vdd : 0}

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  vdd  0  {vdd}

* ─── Select levels from the logic ──────────────────────────────────────────
vsi0  si0  0  {si0}
vsi1  si1  0  {si1}
vsi2  si2  0  {si2}
vsi3  si3  0  {si3}
vsi4  si4  0  {si4}
vso0  so0  0  {so0}
vso1  so1  0  {so1}
vso2  so2  0  {so2}
vso3  so3  0  {so3}
vso4  so4  0  {so4}
vso5  so5  0  {so5}
vso6  so6  0  {so6}
vtm   tm   0  0

xdriver vdd 0 si4 si3 si2 si1 si0 so6 so5 so4 so3 so2 so1 so0 tm
+ seli4 seli3 seli2 seli1 seli0 selin4 selin3 selin2 selin1 selin0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 selon6 selon5 selon4 selon3 selon2 selon1 selon0
+ tm_out tm_out_n vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 select_driver

* ─── Cascode gate level from the bench bias ────────────────────────────────
ibench  ibias  0  5n
xbias   vdd 0 ibias pbias vcas bias

* ─── Photodiode ────────────────────────────────────────────────────────────
ipd   in  0  {iin}
cpd   in  0  10p

* ─── Mirror, output held at 0.25 V ─────────────────────────────────────────
xmirror vdd 0 in out seli4 seli3 seli2 seli1 seli0 selin4 selin3 selin2 selin1 selin0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 selon6 selon5 selon4 selon3 selon2 selon1 selon0
+ vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 mirror_array
vout  out  0  0.25

* ideal ratio and input as node voltages for the control block
vgain  gain_ref  0  {gain}
viin   iin_ref   0  {iin}
