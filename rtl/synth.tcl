yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists ::env(CTRL_BUILD)] ? $::env(CTRL_BUILD) : "$root/build/ctrl"}]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir $out

# elaborate
read_liberty -lib $liberty
read_slang $root/rtl/ronphase_ctrl.sv
hierarchy -check -top ronphase_ctrl
synth -flatten -top ronphase_ctrl

# map to kit cells
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *_2
abc -liberty $liberty -dont_use *_16 -dont_use *_8 -dont_use *dlygate*
opt_clean -purge

# ports driven from another net get a buffer, so the netlist has no bare connection
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/ronphase_ctrl.v
write_blif $out/ronphase_ctrl.blif

# spice netlist
# the Liberty has no power pins for write_spice, so the netlist is written here in each kit
# subcircuit's own pin order
set order {}
set kit_spice [open $kit/spice/sg13g2_stdcell.spice]
while {[gets $kit_spice line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    dict set order $cell [regexp -all -inline {\S+} $pins]
  }
}
close $kit_spice

proc spice_net {name} {
  global nets
  if {[dict exists $nets $name]} { return [dict get $nets $name] }
  if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit]} {
    set clean ${base}_$bit
  } elseif {[regexp {^\w+$} $name]} {
    set clean $name
  } else {
    set clean n[dict size $nets]
  }
  dict set nets $name $clean
  return $clean
}

set nets [dict create]
set ports {}
set instances {}
set blif [open $out/ronphase_ctrl.blif]
set text [string map {"\\\n" " "} [read $blif]]
close $blif

foreach line [split $text "\n"] {
  set fields [regexp -all -inline {\S+} $line]
  switch -- [lindex $fields 0] {
    .inputs - .outputs {
      foreach port [lrange $fields 1 end] { lappend ports [spice_net $port] }
    }
    .subckt {
      set cell [lindex $fields 1]
      set pins [dict create VDD VDD VSS VSS]
      foreach pair [lrange $fields 2 end] {
        lassign [split $pair =] pin net
        dict set pins $pin [spice_net $net]
      }
      set row "x[expr {[llength $instances] + 1}]"
      foreach pin [dict get $order $cell] {
        if {![dict exists $pins $pin]} { dict set pins $pin [spice_net "$row.$pin"] }
        append row " " [dict get $pins $pin]
      }
      lappend instances "$row $cell"
    }
    .names - .conn {
      if {[llength $fields] > 2 || [lsearch -exact {$true $false $undef} [lindex $fields 1]] < 0} {
        error "netlist has a bare connection or logic: $line"
      }
    }
  }
}

set spice [open $out/ronphase_ctrl.sp w]
puts $spice "* ronphase_ctrl on sg13g2 standard cells"
puts $spice ".subckt ronphase_ctrl [join $ports] VDD VSS"
foreach row $instances { puts $spice $row }
puts $spice ".ends ronphase_ctrl"
close $spice
