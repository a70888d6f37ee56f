// BOBRA event counter

module bobra_counter (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       wake,
  input  logic       range_high,
  output logic [7:0] count_low,
  output logic [7:0] count_high
);

  logic [1:0] reset_stages;
  logic       reset_sync_n;
  logic [1:0] wake_stages;
  logic [1:0] range_stages;
  logic [1:0] wake_history;
  logic       wake_level;
  logic       accepted;

  // Release reset on a clock edge
  // Assertion stays asynchronous, so the counts clear without a clock. Release passes through two
  // flops, so a reset_n edge close to a clock edge never leaves part of the counter in reset.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) reset_stages <= 2'b00;
    else          reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_sync_n = reset_stages[1];

  // Synchronise WAKE and RANGE
  always_ff @(posedge clock or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      wake_stages  <= 2'b00;
      range_stages <= 2'b00;
    end else begin
      wake_stages  <= {wake_stages[0], wake};
      range_stages <= {range_stages[0], range_high};
    end
  end

  // Debounce over three samples
  // The synchronised sample and the two before it must agree before the level follows them.
  always_ff @(posedge clock or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      wake_history <= 2'b00;
      wake_level   <= 1'b0;
    end else begin
      wake_history <= {wake_history[0], wake_stages[1]};
      if (wake_stages[1] == wake_history[0] && wake_history[0] == wake_history[1])
        wake_level <= wake_stages[1];
    end
  end

  // Accept on the rising level
  assign accepted = !wake_level && wake_stages[1] && wake_history[0] && wake_history[1];

  // Count each range, saturating
  always_ff @(posedge clock or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      count_low  <= 8'd0;
      count_high <= 8'd0;
    end else if (accepted) begin
      if (range_stages[1]) begin
        if (count_high != 8'hff) count_high <= count_high + 8'd1;
      end else begin
        if (count_low != 8'hff) count_low <= count_low + 8'd1;
      end
    end
  end

endmodule
