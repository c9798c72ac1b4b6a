# The 16-bit 16:1 one-hot slice on the abwide platform. Our Makefile passes
# ABWIDE_ROOT and SLICE_VARIANT; the gate netlist comes from synth.tcl.
export DESIGN_NAME = onehot_slice
export PLATFORM = abwide
export PLATFORM_DIR = $(ABWIDE_ROOT)/build/platform/abwide
export FLOW_VARIANT = $(SLICE_VARIANT)

export VERILOG_FILES = $(ABWIDE_ROOT)/rtl/onehot_slice.v
export SYNTH_NETLIST_FILES = $(ABWIDE_ROOT)/build/slice/$(SLICE_VARIANT)/onehot_slice.v
export SDC_FILE = $(ABWIDE_ROOT)/flow/slice/constraint.sdc
export PRE_FLOORPLAN_TCL = $(ABWIDE_ROOT)/flow/slice/preserve.tcl

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Inside a cache the slice takes its data straight from the sense amplifiers,
# so the flow puts no buffer on its ports.
export DONT_BUFFER_PORTS = 1

# OpenSTA takes about 3 s to report the power of one abwide_smux16_x1, and the
# flow reports it at every stage, so the figures come from flow/slice/report.tcl
# instead.
export SKIP_REPORT_METRICS = 1
