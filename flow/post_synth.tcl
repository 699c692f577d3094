# stage 0 uses no q_n, but synthesis maps every stage to one flip-flop, the one with q_n that the
# ripple stages need; stage 0 is moved to the kit's q-only flip-flop, which switches one inverter less
set block [ord::get_db_block]
set stage0 ""
foreach iterm [[$block findNet {code[0]}] getITerms] {
  if {[$iterm isOutputSignal]} {
    set stage0 [$iterm getInst]
  }
}
if {$stage0 eq "" || [[$stage0 getMaster] getName] ne "sg13g2_dfrbp_1"} {
  error "code\[0\] is not driven by a sg13g2_dfrbp_1"
}
set inverted [[$stage0 findITerm Q_N] getNet]
if {$inverted ne "NULL" && ([llength [$inverted getITerms]] > 1 || [llength [$inverted getBTerms]] > 0)} {
  error "stage 0 drives a load from its q_n"
}

set name [$stage0 getName]
set nets {}
foreach pin {CLK D RESET_B Q} {
  dict set nets $pin [[$stage0 findITerm $pin] getNet]
}
odb::dbInst_destroy $stage0
if {$inverted ne "NULL"} {
  odb::dbNet_destroy $inverted
}
set stage0 [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_dfrbpq_1] $name]
dict for {pin net} $nets {
  [$stage0 findITerm $pin] connect $net
}
