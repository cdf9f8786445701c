// misfold_cal reset test in Icarus

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int COPIES = 32;
  localparam int TRIALS = 25;
  localparam int STEP = 10;
  localparam int SCRAMBLE_STEPS = 80;
  localparam int HOLD_STEPS = 20;
  localparam int RUN_STEPS = 500;

  logic              clk;
  logic [COPIES-1:0] rst_n;
  logic [COPIES-1:0] en;
  logic [COPIES-1:0] cmp;
  logic [COPIES-1:0] sgn;
  logic [COPIES-1:0] cmpen;
  logic [COPIES-1:0] done;
  logic [       5:0] mag        [COPIES];

  integer            seed = 20251;
  integer            unknown = 0;
  integer            checks = 0;
  integer            finished = 0;
  integer            assert_step[COPIES];
  integer            trial;
  integer            step;
  integer            tick = 0;

  // copies with their own inputs, one shared clock
  for (genvar i = 0; i < COPIES; i++) begin : g_copy
    misfold_cal dut (
        .clk  (clk),
        .rst_n(rst_n[i]),
        .en   (en[i]),
        .cmp  (cmp[i]),
        .sgn  (sgn[i]),
        .mag  (mag[i]),
        .cmpen(cmpen[i]),
        .done (done[i])
    );
  end

  // pick 0, 1, x or z
  function automatic logic any_bit();
    case ($random(seed) & 3)
      0: any_bit = 1'b0;
      1: any_bit = 1'b1;
      2: any_bit = 1'bx;
      default: any_bit = 1'bz;
    endcase
  endfunction

  // pick a known random bit
  function automatic logic known_bit();
    known_bit = $random(seed) & 1;
  endfunction

  // count unknown output bits of one copy
  task automatic check_copy(input int i);
    logic [8:0] outs;
    outs = {sgn[i], mag[i], cmpen[i], done[i]};
    for (int b = 0; b < 9; b++) begin
      if ($isunknown(outs[b])) unknown = unknown + 1;
    end
    checks = checks + 1;
  endtask

  // finish the step, toggling the 100 ns clock halfway through every fifth one
  task automatic advance();
    #(STEP / 2 - 1);
    if (tick % 5 == 0) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    #(STEP / 2);
    tick = tick + 1;
  endtask

  initial begin
    clk   = 1'bx;
    rst_n = 'x;
    en    = 'x;
    cmp   = 'x;

    for (trial = 0; trial < TRIALS; trial = trial + 1) begin

      // pick each copy's reset step, some before the first clock edge
      for (int i = 0; i < COPIES; i++) assert_step[i] = $unsigned($random(seed)) % SCRAMBLE_STEPS;

      // scramble the inputs until each copy's reset is asserted, then check every step
      for (step = 0; step < SCRAMBLE_STEPS + HOLD_STEPS; step = step + 1) begin
        for (int i = 0; i < COPIES; i++) begin
          en[i]  = any_bit();
          cmp[i] = any_bit();
          if (step < assert_step[i]) rst_n[i] = any_bit();
          else rst_n[i] = 1'b0;
        end
        #1;
        for (int i = 0; i < COPIES; i++) if (step >= assert_step[i]) check_copy(i);
        advance();
      end

      // release reset between clock edges with known inputs, then calibrate
      for (int i = 0; i < COPIES; i++) begin
        en[i]  = known_bit();
        cmp[i] = known_bit();
      end
      #3 rst_n = '1;
      #(STEP - 3);
      for (step = 0; step < RUN_STEPS; step = step + 1) begin
        if (step == 40) en = '1;
        for (int i = 0; i < COPIES; i++) cmp[i] = known_bit();
        #1;
        for (int i = 0; i < COPIES; i++) check_copy(i);
        advance();
      end
      for (int i = 0; i < COPIES; i++) if (done[i] === 1'b1) finished = finished + 1;

      // report progress
      if ((trial + 1) % 5 == 0)
        $display("reset test: %0d trials of %0d copies, %0d checks, %0d unknown bits, %0d done",
                 trial + 1, COPIES, checks, unknown, finished);
    end

    $display("reset_checks = %0d", checks);
    $display("reset_done = %0d", finished);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
