# Map onehot_slice onto abwide cells as SLICE_VARIANT and write the netlist to SLICE_NETLIST
yosys -import

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

foreach name {SLICE_VARIANT SLICE_NETLIST} {
	if {![info exists ::env($name)] || $::env($name) eq ""} {
		error "$name is not set"
	}
}
set variant $::env(SLICE_VARIANT)
if {$variant ni {mixed split}} {
	error "unknown SLICE_VARIANT '$variant', expected mixed or split"
}

set rtl $root/rtl/onehot_slice.v
set liberty $root/lib/abwide_typ_1p20V_25C.lib
set map $root/flow/slice/map_$variant.v
set common $root/flow/slice/map_common.v
foreach file [list $rtl $liberty $map $common] {
	if {![file isfile $file]} {
		error "missing $file"
	}
}

# read
read_liberty -lib $liberty
read_verilog $rtl

# map
techmap -map $map -map $common
hierarchy -check -top onehot_slice
hilomap -hicell abwide_tiehi Y -locell abwide_tielo Y
flatten
opt_clean -purge

# check
# Only undriven wires are made fatal, because the tri-state buses have several drivers by design.
select -assert-none t:* t:abwide_* %d
logger -werror "is used but has no driver"
check
stat

write_verilog -noattr $::env(SLICE_NETLIST)
