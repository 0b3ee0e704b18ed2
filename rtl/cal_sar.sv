`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       decision,
    input  logic       detect,
    input  logic       en,
    output logic [5:0] trim,
    output logic [5:0] dtrim,
    output logic       cal,
    output logic       done,
    output logic       on
);

  localparam logic [4:0] LAST_CYCLE = 5'd23;

  logic [1:0] sync;
  logic [1:0] detect_sync;
  logic [4:0] cycle;
  logic [5:0] trial;
  logic       decide;

  // The reset code is the first trial. Each trial is read 3 cycles after it
  // is set, because the synchroniser delivers the comparison made with it on
  // the second edge after the analog path has settled.
  always_comb begin
    case (cycle)
      5'd6, 5'd9, 5'd12, 5'd15, 5'd18, 5'd21: decide = cal_en;
      default: decide = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync        <= 2'b00;
      detect_sync <= 2'b00;
      cycle       <= 5'd0;
      trial       <= 6'b100000;
      trim        <= 6'b100000;
      dtrim       <= 6'b100000;
      cal         <= 1'b1;
      done        <= 1'b0;
    end else begin
      sync        <= {sync[0], decision};
      detect_sync <= {detect_sync[0], detect};

      if (!done) cycle <= cycle + 5'd1;

      // keep each trial bit while dec, or detect for dtrim, still reads high
      if (decide) begin
        trim  <= (sync[1] ? trim : trim & ~trial) | (trial >> 1);
        dtrim <= (detect_sync[1] ? dtrim : dtrim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
      end

      if (cycle == LAST_CYCLE - 5'd1) begin
        cal  <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  // Keep on one gate from the cal flop, so it holds steady at done while en
  // is high. en passes without a clock to wake the channel at once.
  assign on = cal | en;

endmodule

// d_cosim top: ivlng maps ports by declaration order with the most
// significant bit first, so every pin goes through one vector each way.
module cal_sar_cosim (
    input  wire [5:0]  pins_in,
    output wire [14:0] pins_out
);

  cal_sar sar (
      .clk     (pins_in[5]),
      .rst_n   (pins_in[4]),
      .cal_en  (pins_in[3]),
      .decision(pins_in[2]),
      .detect  (pins_in[1]),
      .en      (pins_in[0]),
      .trim    (pins_out[14:9]),
      .dtrim   (pins_out[8:3]),
      .cal     (pins_out[2]),
      .done    (pins_out[1]),
      .on      (pins_out[0])
  );

endmodule
