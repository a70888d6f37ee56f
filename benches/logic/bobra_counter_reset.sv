// BOBRA counter reset test

`timescale 1us / 1ns

module bobra_counter_reset;

  localparam int Period = 1000;

  logic       clock = 1'b0;
  logic       reset_n = 1'b1;
  logic       wake = 1'b0;
  logic       range_high = 1'b0;
  logic [7:0] count_low;
  logic [7:0] count_high;

  int unknowns = 0;
  int samples = 0;
  bit watching = 1'b0;

  bobra_counter counter (.*);

  // 1 kHz clock
  always #(Period / 2) clock = ~clock;

  // Time a failed run out
  initial begin
    #10_000_000;
    $display("reset test: timed out");
    $fatal(1);
  end

  // Count unknown output bits
  task automatic sample(input string label);
    samples++;
    if ($isunknown(count_low) || $isunknown(count_high)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("FAIL %s at %0d us: count_low %b count_high %b", label, $time, count_low, count_high);
    end
  endtask

  always @(negedge clock) if (watching) sample("clocked sample");

  // One WAKE pulse
  task automatic pulse(input int width, input int gap);
    wake = 1'b1;
    #(width);
    wake = 1'b0;
    #(gap);
  endtask

  initial begin
    // Assert reset between edges from power-up state
    $display("reset test: reset from power-up state");
    #(1_700);
    reset_n = 1'b0;
    #(1);
    sample("reset assertion without a clock edge");
    watching = 1'b1;
    #(5_000);

    // Release and run both ranges
    $display("reset test: release and count");
    reset_n = 1'b1;
    #(10_000);
    pulse(8_000, 8_000);
    range_high = 1'b1;
    pulse(8_000, 8_000);
    pulse(1_200, 8_000);

    // Reset during a pulse, released while it is high
    $display("reset test: reset during a pulse");
    wake = 1'b1;
    #(6_300);
    reset_n = 1'b0;
    #(1);
    sample("reset assertion during a pulse");
    #(3_000);
    reset_n = 1'b1;
    #(12_000);
    wake = 1'b0;
    #(10_000);

    // Reset with the clock stopped
    $display("reset test: reset with the clock held");
    watching = 1'b0;
    force clock = 1'b0;
    #(3_000);
    reset_n = 1'b0;
    #(1);
    sample("reset assertion with the clock held");
    #(3_000);
    reset_n = 1'b1;
    release clock;
    watching = 1'b1;
    range_high = 1'b0;
    #(10_000);
    pulse(8_000, 20_000);

    $display("reset test: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
