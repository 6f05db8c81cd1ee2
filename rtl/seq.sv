// Successive-approximation sequencer for didsar.
module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic       cmp,
  output logic       trk_req,
  output logic       cmp_en,
  output logic       boost,
  output logic [7:0] b,
  output logic [7:0] code,
  output logic       valid,
  output logic       ready
);

  localparam logic [7:0] PARK = 8'b1000_0000;   // MSB trial
  localparam logic [5:0] HOLDOFF = 6'd37;       // cycles from release to ready
  localparam logic [5:0] BOOST_CYCLES = 6'd37;  // boost until ready: vbp settles with 5x the current
  localparam logic [3:0] RECHARGE = 4'd14;      // launch from idle: 14 recharges, 15 tracks, then cycle 0

  // POWER-DOWN SYNCHRONISER
  // Reset is handled as a power-down, so the hold-off and boost also run after reset.
  logic       sleep_request;
  logic [1:0] sleep_sync;
  logic       asleep;

  assign sleep_request = pd | ~rst_n;

  always_ff @(posedge clk or posedge sleep_request)
    if (sleep_request) sleep_sync <= 2'b11;
    else               sleep_sync <= {sleep_sync[0], 1'b0};

  assign asleep = sleep_sync[1];

  // WAKE HOLD-OFF AND BOOST
  logic [5:0] wake_count;
  logic       boost_done;
  logic       hold_over;

  always_ff @(posedge clk or posedge asleep)
    if (asleep) begin
      wake_count <= '0;
      ready      <= 1'b0;
      boost_done <= 1'b0;
    end else begin
      if (!ready) begin
        wake_count <= wake_count + 6'd1;
        ready      <= wake_count == HOLDOFF - 6'd1;
      end
      if (wake_count == BOOST_CYCLES - 6'd1) boost_done <= 1'b1;
    end

  // The first edge after the release only clears asleep, so boost is decoded
  // from it directly to cover exactly BOOST_CYCLES cycles.
  assign boost = ~asleep & ~boost_done;

  assign hold_over = ready | (wake_count == HOLDOFF - 6'd1);

  // CONVERSION
  logic [3:0] cycle;         // conversion cycle, or idle count
  logic       busy;
  logic       start_waiting; // start seen during the hold-off
  logic       launch;
  logic [7:0] trial;

  assign launch = hold_over & (start | start_waiting) & (~busy | cycle == 4'd9);
  assign trial  = PARK >> (cycle - 4'd1);

  always_ff @(posedge clk or posedge asleep)
    if (asleep) begin
      cycle         <= 4'd9;     // the release cycle counts as a recharge cycle
      busy          <= 1'b0;
      start_waiting <= 1'b0;
      trk_req       <= 1'b0;
      cmp_en        <= 1'b0;
      b             <= PARK;
      code          <= '0;
      valid         <= 1'b0;
    end else begin
      start_waiting <= ~hold_over & (start | start_waiting);
      valid         <= 1'b0;

      // The clock may have stood still for any time with trk_req high and the bootstrap
      // capacitor drained. A launch from idle therefore drops trk_req for one cycle to recharge
      // it and tracks for two before the sample, while a launch from cycle 9 goes straight to
      // cycle 0.
      if (launch) begin
        busy    <= 1'b1;
        cycle   <= busy ? 4'd0 : RECHARGE;
        trk_req <= busy;
        cmp_en  <= 1'b0;
        b       <= PARK;
      end else if (busy) begin
        cycle <= cycle + 4'd1;
        case (cycle)
          4'd0: begin
            trk_req <= 1'b0;
            cmp_en  <= 1'b1;
          end
          4'd8: begin
            code    <= {b[7:1], cmp};
            valid   <= 1'b1;
            trk_req <= 1'b1;
            cmp_en  <= 1'b0;
            b       <= PARK;
          end
          4'd9: begin
            busy  <= 1'b0;
            cycle <= '0;
          end
          RECHARGE, RECHARGE + 4'd1: trk_req <= 1'b1;
          default: b <= (b & ~trial) | (cmp ? trial : 8'd0) | (trial >> 1);
        endcase
      end else begin
        // Idle tracking drops trk_req for one cycle in ten to recharge the bootstrap capacitor.
        cycle   <= (cycle == 4'd9) ? 4'd0 : cycle + 4'd1;
        trk_req <= cycle != 4'd8;
      end
    end

endmodule
