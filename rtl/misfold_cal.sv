// misfold_cal: power-up offset calibration

module misfold_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       sgn,
    output logic [5:0] mag,
    output logic       cmpen,
    output logic       done
);

  // The wait covers the slowest bias, the trim DAC's gate line, which needs about
  // 2 us after the supply is up at ss_cold.
  localparam int unsigned WAIT  = 24;
  localparam int unsigned NDONE = WAIT + 14;

  logic [5:0] cnt;
  logic [5:0] cnt_nx;

  assign cnt_nx = cnt + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt   <= '0;
      sgn   <= 1'b0;
      mag   <= '0;
      cmpen <= 1'b0;
      done  <= 1'b0;
    end else if (!en) begin
      cnt   <= '0;
      sgn   <= 1'b0;
      mag   <= '0;
      cmpen <= 1'b0;
      done  <= 1'b0;
    end else if (!done) begin
      cnt <= cnt_nx;

      // enable the comparator for the second clock of each step
      cmpen <= cnt_nx[0] && (cnt_nx > 6'(WAIT)) && (cnt_nx < 6'(NDONE));

      // read the sign at code 0, then try the MSB
      if (cnt_nx == 6'(WAIT + 2)) begin
        sgn    <= cmp;
        mag[5] <= 1'b1;
      end else if (!cnt_nx[0] && (cnt_nx > 6'(WAIT + 2))) begin
        // keep bit b while the output has not crossed, then try bit b-1
        for (int b = 0; b < 6; b++) begin
          if (cnt_nx == 6'(NDONE - 2 * b)) begin
            if (cmp != sgn) mag[b] <= 1'b0;
            if (b > 0) mag[b-1] <= 1'b1;
          end
        end
      end

      if (cnt_nx == 6'(NDONE)) done <= 1'b1;
    end
  end

endmodule
