* ══════════════════════════════════════════════════════════════════════════
* alc_core.spice
* ALC analog core with estimated wire loads between blocks
* ══════════════════════════════════════════════════════════════════════════
.subckt alc_core vdd vss pd itest vref ibias
+ seli[4] seli[3] seli[2] seli[1] seli[0]
+ selo[6] selo[5] selo[4] selo[3] selo[2] selo[1] selo[0]
+ tm ramp pulse

* ─── Select drivers ────────────────────────────────────────────────────────
xselect vdd vss seli[4] seli[3] seli[2] seli[1] seli[0]
+ selo[6] selo[5] selo[4] selo[3] selo[2] selo[1] selo[0] tm
+ si[4] si[3] si[2] si[1] si[0] si_n[4] si_n[3] si_n[2] si_n[1] si_n[0]
+ so[6] so[5] so[4] so[3] so[2] so[1] so[0] so_n[6] so_n[5] so_n[4] so_n[3] so_n[2] so_n[1] so_n[0]
+ tm_on tm_off vcas ci[4] ci[3] ci[2] ci[1] ci[0]
+ co[6] co[5] co[4] co[3] co[2] co[1] co[0] select_driver

* ─── Input and mirror ──────────────────────────────────────────────────────
xinput vdd vss pd itest in tm_on tm_off input_switch
xmirror vdd vss in ramp si[4] si[3] si[2] si[1] si[0] si_n[4] si_n[3] si_n[2] si_n[1] si_n[0]
+ so[6] so[5] so[4] so[3] so[2] so[1] so[0] so_n[6] so_n[5] so_n[4] so_n[3] so_n[2] so_n[1] so_n[0]
+ vcas ci[4] ci[3] ci[2] ci[1] ci[0] co[6] co[5] co[4] co[3] co[2] co[1] co[0] mirror_array

* ─── Ramp and reset loop ───────────────────────────────────────────────────
xcap     ramp vss ramp_cap
xbias    vdd vss ibias pbias vcas bias
xcompare vdd vss ramp vref pbias trip comparator
xpulse   vdd vss trip pbias rst pulse one_shot
xreset   vdd vss ramp rst reset_switch

* ─── Estimated wire loads ──────────────────────────────────────────────────
* Routing estimates at 0.1 fF/um of metal, for the wires between blocks.
* Each leaf's extraction carries only the wiring inside it, so all of these
* stay until a drawn top level joins the blocks.
cw_pd     pd     vss   50f
cw_itest  itest  vss   50f
cw_ramp   ramp   vss  200f
cw_vref   vref   vss   30f
cw_pbias  pbias  vss   40f
cw_trip   trip   vss   10f
cw_rst    rst    vss   10f
cw_pulse  pulse  vss   20f
.ends alc_core
