# mult8 block spec: the one place its sign-off figures are set; `source` returns
# the dict. Keys carry their units. constraint.sdc must match it, and
# tests/1-central/86_block_spec.tcl compares what the sign-off STA applied
# (read back from the run) with these values. The corners pair each
# characterisation corner with the kit's OpenRCX rules for it; they are applied
# from here by scripts/block_rcx.tcl and scripts/block_sta.tcl.
dict create \
    design mult8 \
    clock {name clk port clk period_ns 15.0} \
    io_delay_fraction 0.2 \
    output_load_ff 10 \
    derate {early 0.95 late 1.05 on {cell_delay net_delay}} \
    max_transition_ns 1.5 \
    max_fanout 10 \
    corners [list \
        tt_025C_1v80 $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre \
        ss_100C_1v60 $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre]
