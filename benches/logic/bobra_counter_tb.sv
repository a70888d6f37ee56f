// BOBRA counter testbench

`timescale 1us / 1ns

module bobra_counter_tb;

  localparam int Period = 1000;
  localparam int RandomPulses = 400;
  localparam int RandomSeed = 1;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic       wake = 1'b0;
  logic       range_high = 1'b0;
  logic [7:0] count_low;
  logic [7:0] count_high;

  int failures = 0;
  int checks = 0;
  int expected_low = 0;
  int expected_high = 0;

  bobra_counter counter (.*);

  // 1 kHz clock, rising at 500 us past each millisecond
  always #(Period / 2) clock = ~clock;

  // Time a failed run out
  initial begin
    #20_000_000;
    $display("logic bench: timed out");
    $fatal(1);
  end

  // Compare both counts
  task automatic check(input int low, input int high, input string label);
    checks++;
    if (count_low !== low[7:0] || count_high !== high[7:0]) begin
      failures++;
      $display("FAIL %s at %0d us: count_low %0d count_high %0d, expected %0d and %0d",
               label, $time, count_low, count_high, low, high);
    end
  endtask

  // Wait for an offset after a rising clock edge
  task automatic after_edge(input int offset);
    @(posedge clock);
    #(offset);
  endtask

  // One WAKE pulse of the channel
  // The channel's stretcher holds WAKE high for the pulse, and the bench never moves an input on
  // a clock edge, so every sample below is unambiguous.
  task automatic pulse(input int width, input int gap);
    wake = 1'b1;
    #(width);
    wake = 1'b0;
    #(gap);
  endtask

  // Count an expected impact
  task automatic expect_impact(input bit high);
    if (high) expected_high = expected_high < 255 ? expected_high + 1 : 255;
    else      expected_low  = expected_low  < 255 ? expected_low  + 1 : 255;
  endtask

  // Apply and release reset away from clock edges
  task automatic reset_counter;
    after_edge(200);
    reset_n = 1'b0;
    #(1);
    expected_low = 0;
    expected_high = 0;
    check(0, 0, "reset assertion without a clock edge");
    #(2500);
    reset_n = 1'b1;
    after_edge(300);
  endtask

  // Reference model for the random run
  // It keeps the WAKE and RANGE levels seen at each clock edge. The counter decides at edge n on
  // the WAKE levels of edges n-2, n-3 and n-4, and takes RANGE from edge n-2.
  bit       model_on = 1'b0;
  bit [3:0] wake_seen;
  bit [1:0] range_seen;
  bit       model_level;
  int       model_low;
  int       model_high;
  int       model_failures = 0;

  always @(posedge clock) begin
    if (model_on) begin
      if (!model_level && wake_seen[3:1] == 3'b111) begin
        if (range_seen[1]) model_high = model_high < 255 ? model_high + 1 : 255;
        else               model_low  = model_low  < 255 ? model_low  + 1 : 255;
      end
      if (wake_seen[3:1] == 3'b111) model_level = 1'b1;
      if (wake_seen[3:1] == 3'b000) model_level = 1'b0;
      wake_seen  = {wake_seen[2:0], wake};
      range_seen = {range_seen[0], range_high};
    end
  end

  always @(negedge clock) begin
    if (model_on) begin
      checks++;
      if (count_low !== model_low[7:0] || count_high !== model_high[7:0]) begin
        failures++;
        model_failures++;
        if (model_failures <= 10)
          $display("FAIL random run at %0d us: count_low %0d count_high %0d, model %0d and %0d",
                   $time, count_low, count_high, model_low, model_high);
      end
    end
  end

  int seed = RandomSeed;
  int width;
  int gap;
  int change_time;

  initial begin
    $display("logic bench: reset");
    #(2300);
    reset_n = 1'b1;
    after_edge(300);
    reset_n = 1'b0;
    #(1);
    check(0, 0, "reset assertion without a clock edge");
    after_edge(200);
    reset_n = 1'b1;
    repeat (5) @(posedge clock);
    #(100);
    check(0, 0, "counts after reset");

    // Impacts on both ranges
    $display("logic bench: impacts on both ranges");
    range_high = 1'b0;
    after_edge(300);
    pulse(20_000, 20_000);
    expect_impact(0);
    check(expected_low, expected_high, "one low-range impact");
    range_high = 1'b1;
    #(5_000);
    after_edge(600);
    pulse(15_000, 20_000);
    expect_impact(1);
    after_edge(100);
    pulse(40_000, 20_000);
    expect_impact(1);
    check(expected_low, expected_high, "two high-range impacts");
    range_high = 1'b0;
    #(5_000);
    after_edge(450);
    pulse(12_000, 20_000);
    expect_impact(0);
    check(expected_low, expected_high, "low-range impact after a range change");

    // Latency of acceptance
    // WAKE rises 300 us after an edge, so the fifth edge after it, 4.7 ms later, counts it.
    $display("logic bench: latency");
    range_high = 1'b1;
    #(5_000);
    after_edge(300);
    wake = 1'b1;
    #(4_400);
    check(expected_low, expected_high, "no count before the fifth edge");
    #(500);
    expect_impact(1);
    check(expected_low, expected_high, "count at the fifth edge");
    #(20_000);
    wake = 1'b0;
    #(20_000);
    check(expected_low, expected_high, "one count for one long pulse");

    // Pulses shorter than three samples
    $display("logic bench: short pulses");
    range_high = 1'b0;
    #(5_000);
    after_edge(700);
    pulse(500, 10_000);
    after_edge(300);
    pulse(1_900, 10_000);
    after_edge(100);
    pulse(2_700, 10_000);
    after_edge(50);
    pulse(2_900, 10_000);
    check(expected_low, expected_high, "pulses over one and two edges");

    // Shortest pulse that counts
    // 2.15 ms starting 900 us after an edge spans exactly three edges.
    after_edge(900);
    pulse(2_150, 10_000);
    expect_impact(0);
    check(expected_low, expected_high, "pulse over three edges");

    // Back-to-back impacts
    $display("logic bench: back-to-back impacts");
    range_high = 1'b1;
    #(5_000);
    after_edge(300);
    pulse(12_000, 1_900);
    pulse(12_000, 20_000);
    expect_impact(1);
    check(expected_low, expected_high, "a gap over two edges joins two pulses");
    after_edge(300);
    pulse(12_000, 2_800);
    pulse(12_000, 20_000);
    expect_impact(1);
    expect_impact(1);
    check(expected_low, expected_high, "a gap over three edges splits two pulses");
    after_edge(300);
    pulse(5_000, 5_000);
    pulse(5_000, 5_000);
    pulse(5_000, 20_000);
    repeat (3) expect_impact(1);
    check(expected_low, expected_high, "three impacts 10 ms apart");

    // RANGE taken at acceptance
    $display("logic bench: range at acceptance");
    range_high = 1'b0;
    #(5_000);
    after_edge(300);
    wake = 1'b1;
    #(1_000);
    range_high = 1'b1;
    #(20_000);
    wake = 1'b0;
    #(20_000);
    expect_impact(1);
    check(expected_low, expected_high, "range moved before acceptance");
    after_edge(300);
    wake = 1'b1;
    #(6_000);
    range_high = 1'b0;
    #(20_000);
    wake = 1'b0;
    #(20_000);
    expect_impact(1);
    check(expected_low, expected_high, "range moved after acceptance");

    // Reset in the middle of a pulse
    // A pulse still high when reset releases is a new rising level, so it counts once. Release
    // takes two edges, and acceptance five more.
    $display("logic bench: reset during a pulse");
    range_high = 1'b0;
    #(5_000);
    after_edge(300);
    wake = 1'b1;
    #(8_000);
    expect_impact(0);
    check(expected_low, expected_high, "count before reset");
    reset_n = 1'b0;
    #(1);
    expected_low = 0;
    expected_high = 0;
    check(0, 0, "reset during a pulse clears without a clock edge");
    #(3_000);
    reset_n = 1'b1;
    #(6_500);
    check(0, 0, "no count before the seventh edge after release");
    #(400);
    expect_impact(0);
    check(expected_low, expected_high, "count at the seventh edge after release");
    #(20_000);
    check(expected_low, expected_high, "pulse counted once after release");
    wake = 1'b0;
    #(20_000);
    check(expected_low, expected_high, "pulse end leaves the count");
    after_edge(300);
    wake = 1'b1;
    #(2_000);
    reset_n = 1'b0;
    expected_low = 0;
    expected_high = 0;
    #(3_000);
    wake = 1'b0;
    #(3_000);
    reset_n = 1'b1;
    #(20_000);
    check(expected_low, expected_high, "pulse ended during reset is not counted");

    // Saturation at 255
    $display("logic bench: saturation");
    range_high = 1'b0;
    #(5_000);
    after_edge(300);
    repeat (260) begin
      pulse(6_000, 5_000);
      expect_impact(0);
    end
    #(20_000);
    check(expected_low, expected_high, "low count saturates");
    range_high = 1'b1;
    #(5_000);
    after_edge(300);
    repeat (300) begin
      pulse(6_000, 5_000);
      expect_impact(1);
    end
    #(20_000);
    check(expected_low, expected_high, "high count saturates, low count holds");
    reset_counter();
    check(0, 0, "reset after saturation");

    // Random pulses against the model
    // Inputs move on a 10 us grid that never meets a clock edge.
    $display("logic bench: %0d random pulses", RandomPulses);
    #(20_000);
    @(negedge clock);
    model_low = count_low;
    model_high = count_high;
    model_level = 1'b0;
    wake_seen = '0;
    range_seen = {range_high, range_high};
    model_on = 1'b1;
    for (int pulse_index = 0; pulse_index < RandomPulses; pulse_index++) begin
      width = 10 * (1 + {$random(seed)} % 600);
      gap = 10 * (1 + {$random(seed)} % 600);
      change_time = $time + width;
      if ((change_time - Period / 2) % Period == 0) width += 10;
      wake = 1'b1;
      #(width);
      wake = 1'b0;
      if ({$random(seed)} % 4 == 0) range_high = ~range_high;
      change_time = $time + gap;
      if ((change_time - Period / 2) % Period == 0) gap += 10;
      #(gap);
    end
    #(20_000);
    model_on = 1'b0;
    $display("logic bench: random run ended with count_low %0d and count_high %0d", count_low, count_high);
    if (count_low == 0 || count_high == 0) begin
      failures++;
      $display("FAIL random run counted nothing on a range");
    end

    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
