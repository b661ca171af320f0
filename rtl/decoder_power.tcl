# decoder power from the mapped netlist, OpenSTA on the power codes' activity

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set stdcell $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"}]]
cd [file normalize [file join [file dirname [info script]] ..]]

set netlist build/syn/idac_decoder.v
set codes_file tests/cases/power_codes.txt
set folder build/power
set period 40

proc fail {message} {
    puts stderr "decoder_power: $message"
    exit 1
}

proc decoder_power {liberty netlist period vcd script log} {
    set commands [string map [list @LIB@ $liberty @NETLIST@ $netlist @PERIOD@ $period @VCD@ $vcd] {
read_liberty @LIB@
read_verilog @NETLIST@
link_design idac_decoder
create_clock -name clk -period @PERIOD@ [get_ports clk]
read_vcd -scope decoder_power_tb/dut @VCD@
report_activity_annotation
report_power -digits 6
}]
    set file [open $script w]
    puts $file [string trim $commands]
    close $file
    if {[catch {exec sta -no_splash -no_init -exit $script 2>@1} output]} {
        fail "OpenSTA failed:\n$output"
    }
    set file [open $log w]
    puts $file $output
    close $file
    if {![regexp -line {^unannotated\s+0$} $output]} {
        fail "the VCD does not cover every pin, see $log"
    }
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $output -> total] || ![string is double -strict $total]} {
        fail "no power in the OpenSTA report, see $log"
    }
    return [expr {$total * 1e3}]
}

foreach path [list $liberty $netlist $codes_file $stdcell/verilog/sg13g2_stdcell.v $stdcell/verilog/sg13g2_udp.v] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $folder

# codes
set codes {}
set file [open $codes_file]
set number 0
while {[gets $file line] >= 0} {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![string is integer -strict $line] || $line < 0 || $line > 255} {
        fail "$codes_file line $number: '$line' is not a code"
    }
    lappend codes $line
}
close $file
if {[llength $codes] == 0} {
    fail "$codes_file holds no codes"
}

# Icarus testbench
set lines {}
for {set step 0} {$step < [llength $codes]} {incr step} {
    lappend lines "    codes\[$step\] = 8'd[lindex $codes $step];"
}
set vcd $folder/idac_decoder.vcd
set testbench [string map [list @COUNT@ [llength $codes] @CODES@ [join $lines \n] @VCD@ $vcd @HALF@ [expr {$period / 2}]] {
`timescale 1ns / 1ps
module decoder_power_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg [7:0] code = 8'd0;
  reg [7:0] codes [0:@COUNT@-1];
  wire sdo, order_ok;
  wire [17:0] unary;
  wire [3:0] bin;
  wire [21:0] tsel;
  integer step;

  idac_decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .test_en(1'b0), .load(1'b0), .sdi(1'b0),
                    .sdo(sdo), .order_ok(order_ok), .unary(unary), .bin(bin), .tsel(tsel));

  always #@HALF@ clk = ~clk;

  initial begin
@CODES@
    #(3 * @HALF@) rst_n = 1'b1;
    // two edges through the reset synchroniser, then the first edge that takes a code
    repeat (3) @(negedge clk);
    $dumpfile("@VCD@");
    $dumpvars(2, dut);
    for (step = 0; step < @COUNT@; step = step + 1) begin
      code = codes[step];
      @(negedge clk);
    end
    if (^{unary, bin, tsel, sdo, order_ok} === 1'bx) begin
      $display("unknown output");
      $fatal(1);
    end
    $finish;
  end
endmodule
}]
set file [open $folder/decoder_power_tb.v w]
puts $file [string trim $testbench]
close $file

# gate-level simulation
file delete -force $vcd
if {[catch {exec iverilog -g2012 -o $folder/decoder_power.vvp $folder/decoder_power_tb.v $netlist \
                 $stdcell/verilog/sg13g2_stdcell.v $stdcell/verilog/sg13g2_udp.v 2>@1} output]} {
    if {![file exists $folder/decoder_power.vvp] || [regexp -line {error} $output]} {
        fail "iverilog failed:\n$output"
    }
}
if {[catch {exec vvp -n $folder/decoder_power.vvp} output] || ![file exists $vcd]} {
    fail "simulation failed:\n$output"
}

# Output loads stay at zero, because the power bench's own supply current charges the driver inputs.
set decoder_mw [decoder_power $liberty $netlist $period $vcd $folder/decoder_power.sta $folder/decoder_power.log]
puts [format "decoder_mw = %.6f" $decoder_mw]
