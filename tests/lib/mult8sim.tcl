# Icarus bench of the mult8 block (a netlist of module mult8 with ports clk,
# a[7:0], b[7:0], p[15:0]): every one of the 65,536 operand pairs, one a clock
# cycle, p compared with a*b `latency` rising edges after the pair is applied;
# and a netlist copy with nets exchanged between instance pins (the faults).
# Used by tests/1-central/87_block_icarus.tcl.
namespace eval mult8sim {
    # rising clk edges from a pair at the inputs to its product at p: the
    # input and the output registers
    variable latency 2
    variable kitv [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
}

# the testbench: pair n = a*256 + b is applied at the n-th falling edge, and
# p is checked at the falling edge `latency` cycles later (X counts as wrong);
# the last line is "mult8sim: checked N mismatches M"
proc mult8sim::tb {} {
    variable latency
    return [string map [list @LAT@ $latency] {`timescale 1ns / 1ps
module tb;
  reg clk = 1'b0;
  reg [7:0] a = 8'd0, b = 8'd0;
  wire [15:0] p;
  integer n, k, checked, bad;
  reg [15:0] want;
  mult8 dut (.clk(clk), .a(a), .b(b), .p(p));
  always #5 clk = ~clk;
  initial begin
    checked = 0; bad = 0;
    for (n = 0; n < 65536 + @LAT@; n = n + 1) begin
      @(negedge clk);
      if (n >= @LAT@) begin
        k = n - @LAT@;
        want = (k / 256) * (k % 256);
        checked = checked + 1;
        if (p !== want) begin
          bad = bad + 1;
          if (bad <= 3) $display("mult8sim: mismatch a=%0d b=%0d p=%0d want %0d", k / 256, k % 256, p, want);
        end
      end
      if (n < 65536) begin a = n / 256; b = n % 256; end
    end
    $display("mult8sim: checked %0d mismatches %0d", checked, bad);
    $finish;
  end
endmodule
}]
}

# compile the netlist with the models (our Verilog, the kit's with its
# primitives) and the bench in dir, run it; returns
# {checked N mismatches M first <first mismatch line or "">}; an error names
# the tool step that failed
proc mult8sim::run {dir netlist ours} {
    variable kitv
    file mkdir $dir
    set fh [open $dir/tb.v w]; puts -nonewline $fh [tb]; close $fh
    foreach f [list $netlist $ours $kitv/primitives.v $kitv/sky130_fd_sc_hd.v] {
        if {![file exists $f]} { error "no file $f" }
    }
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb -o $dir/sim.vvp \
            $dir/tb.v $netlist $ours $kitv/primitives.v $kitv/sky130_fd_sc_hd.v >& $dir/iverilog.log} err]} {
        error "iverilog failed: [lindex [split [slurp $dir/iverilog.log] \n] 0] ($dir/iverilog.log)"
    }
    catch {exec vvp -n $dir/sim.vvp >& $dir/vvp.log}
    set log [slurp $dir/vvp.log]
    if {![regexp {mult8sim: checked (\d+) mismatches (\d+)} $log -> checked bad]} {
        error "vvp printed no result ($dir/vvp.log)"
    }
    set first ""
    regexp -line {mult8sim: mismatch .*$} $log first
    return [list checked $checked mismatches $bad first $first]
}

# the port list text of instance `name` in a netlist text, as {start end}
# indices of its "( ... )" body, or an error
proc mult8sim::inst_range {text name} {
    if {![regexp -indices "(?:^|\\s)\\S+\\s+$name\\s*(\\(\[^;\]*\\))\\s*;" $text -> body]} {
        error "no instance $name in the netlist"
    }
    return $body
}

# the net on pin `pin` of instance `name`
proc mult8sim::net_of {text name pin} {
    lassign [inst_range $text $name] s e
    if {![regexp "\\.$pin\\s*\\(\\s*(\[^()\\s\]+(?:\\\[\\d+\\\])?)\\s*\\)" [string range $text $s $e] -> net]} {
        error "instance $name has no pin $pin"
    }
    return $net
}

# the text with the net on pin `pin` of instance `name` replaced by `net`
proc mult8sim::set_net {text name pin net} {
    lassign [inst_range $text $name] s e
    set body [string range $text $s $e]
    if {[regsub "(\\.$pin\\s*\\()\\s*\[^()\\s\]+(?:\\\[\\d+\\\])?\\s*\\)" $body "\\1$net)" body] != 1} {
        error "instance $name has no pin $pin"
    }
    return [string replace $text $s $e $body]
}

# the text with the nets on pin p1 of instance i1 and pin p2 of i2 exchanged
# (i1 and i2 may be the same instance); an error if the nets are equal
proc mult8sim::exchange {text i1 p1 i2 p2} {
    set n1 [net_of $text $i1 $p1]
    set n2 [net_of $text $i2 $p2]
    if {$n1 eq $n2} { error "$i1/$p1 and $i2/$p2 are on the same net $n1" }
    set text [set_net $text $i1 $p1 $n2]
    return [set_net $text $i2 $p2 $n1]
}
