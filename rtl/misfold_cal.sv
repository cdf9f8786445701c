// misfold_cal: power-up offset calibration of the misfold SAR-ADC driver.
//
// A successive-approximation search sets the 7-bit sign-magnitude trim code
// {sgn, mag[5:0]} of misfold_trimdac from the decisions of the StrongARM
// comparator misfold_cmp, which senses OUTP (its INP) against OUTN (its INN).
//
// Sign table (the design review, DR-7):
//   cmp = 1 when OUTP > OUTN.
//   sgn = 1 sends the magnitude current into XP: OUTP - OUTN falls.
//   So at code 0, cmp = 1 (positive offset) asks for sgn = 1.  A magnitude
//   bit is kept while cmp still equals sgn (not yet over-corrected) and
//   cleared otherwise.
//
// Timing (architecture decision 8, DR-8), 10 MHz clock:
//   - the code changes on a rising edge;
//   - cmpen rises on the NEXT rising edge, so the comparator evaluates in the
//     low phase that starts 1.5 periods (150 ns) after the code changed;
//   - its SR latch holds the decision through the following rising edge,
//     where this block samples cmp; cmpen falls on that same edge;
//   - cmpen changes only on rising edges and is low after done.
//
// Schedule, counting the rising edges of clk seen with en high
// (edge n; the counter cnt holds n after edge n):
//   edges  1..16  wait for bias and common mode, code 0, cmpen 0
//   edge   16     (code 0 stands: the sign "set" edge)
//   edge   17     cmpen 1 -> low phase 17.5..18 evaluates code 0
//   edge   18     read: sgn <= cmp; mag[5] <= 1;           cmpen 0
//   edge   19     cmpen 1 -> low phase 19.5..20 evaluates mag[5]
//   edge   20     read: keep mag[5] if cmp == sgn; mag[4] <= 1; cmpen 0
//   edge   21/22  same for mag[4] (read at 22), mag[3] <= 1
//   edge   23/24  mag[3] read at 24, mag[2] <= 1
//   edge   25/26  mag[2] read at 26, mag[1] <= 1
//   edge   27/28  mag[1] read at 28, mag[0] <= 1
//   edge   29     cmpen 1 -> low phase 29.5..30 evaluates mag[0]
//   edge   30     read: keep mag[0] if cmp == sgn; done <= 1; cmpen 0
//   After edge 30 nothing changes until en falls.  With en rising just after
//   a rising edge, edge 30 is 30 periods = 3.0 us after en.
//   In general: cmpen is 1 after the odd edges 17..29; the read of magnitude
//   bit b happens at edge n = 30 - 2*b (n = 20..30).
//
// en low: everything cleared on the next rising edge (code 0, done 0,
// cmpen 0, counter 0).  rst_n: asynchronous active-low reset of the same.
// en is taken as synchronous to clk (it comes from the same clock domain);
// an asynchronous en needs a synchronizer, which moves done by its latency.
// All outputs come straight from registers.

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

  localparam int unsigned WAIT  = 16;  // clocks for bias and common mode
  localparam int unsigned NDONE = 30;  // WAIT + 2 * (1 sign + 6 magnitude)

  logic [4:0] cnt;      // rising edges seen with en high, saturates at NDONE
  logic [4:0] cnt_nx;

  assign cnt_nx = cnt + 5'd1;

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
      // comparator enabled for one period, in the second period of each
      // two-clock step: after odd edges 17..29
      cmpen <= cnt_nx[0] && (cnt_nx > 5'(WAIT)) && (cnt_nx < 5'(NDONE));
      if (cnt_nx == 5'(WAIT + 2)) begin
        // edge 18: sign decision at code 0, then try the MSB
        sgn    <= cmp;
        mag[5] <= 1'b1;
      end else if (!cnt_nx[0] && (cnt_nx > 5'(WAIT + 2))) begin
        // edges 20..30: read magnitude bit b = (30 - n) / 2, try bit b - 1
        for (int b = 0; b < 6; b++) begin
          if (cnt_nx == 5'(NDONE - 2 * b)) begin
            if (cmp != sgn) mag[b] <= 1'b0;
            if (b > 0) mag[b-1] <= 1'b1;
          end
        end
      end
      if (cnt_nx == 5'(NDONE)) done <= 1'b1;
    end
  end

endmodule
