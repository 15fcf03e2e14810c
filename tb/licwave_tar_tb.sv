// ============================================================================
// licwave_tar_tb.sv   self-checking testbench of the test-access register
// ============================================================================

`timescale 1ns / 1ps

module licwave_tar_tb;

  localparam int SEED        = 20240611;
  localparam int RANDOM_OPS  = 4000;
  localparam real HALF       = 5.0;

  logic       sclk    = 1'b0;
  logic       sdata   = 1'b0;
  logic       sload   = 1'b0;
  logic       rst_n   = 1'b1;
  logic [2:0] code_in = 3'd0;
  wire  [6:0] seg;
  wire        det_en;

  int failures        = 0;
  int unknown_outputs = 0;
  int checks          = 0;
  int seed            = SEED;

  licwave_tar dut (
    .sclk    (sclk),
    .sdata   (sdata),
    .sload   (sload),
    .rst_n   (rst_n),
    .code_in (code_in),
    .seg     (seg),
    .det_en  (det_en)
  );

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // The model is updated by the tasks that drive the pins, one transaction at
  // a time, and shares no code with the RTL.

  bit [4:0] model_word;
  bit [4:0] model_held;

  function automatic bit [6:0] expected_seg();
    int code;
    code = model_held[4] ? int'(model_held[2:0]) : int'(code_in);
    return 7'((8'd1 << code) - 8'd1);
  endfunction

  function automatic bit expected_det();
    return model_held[3];
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  task automatic check(input string step);
    #1;
    checks++;
    // Icarus 13 reports $isunknown of a concatenation as true, so the XOR
    // reduction stands in for it
    if ((^{seg, det_en}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t after %s: seg=%b det_en=%b", $time, step, seg, det_en);
    end
    if (seg !== expected_seg() || det_en !== expected_det()) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0t after %s: seg=%b det_en=%b, expected seg=%b det_en=%b",
                 $time, step, seg, det_en, expected_seg(), expected_det());
    end
  endtask

  // ---------------------------------------------------------------------------
  // Pin drivers
  // ---------------------------------------------------------------------------

  task automatic clock_bit(input bit value);
    sdata = value;
    #(HALF);
    sclk = 1'b1;
    if (!sload)
      model_word = {model_word[3:0], value};
    #(HALF);
    sclk = 1'b0;
  endtask

  task automatic load_pulse();
    #(HALF);
    sload = 1'b1;
    model_held = model_word;
    #(HALF);
    sload = 1'b0;
  endtask

  task automatic write_word(input bit [4:0] word);
    for (int i = 4; i >= 0; i--)
      clock_bit(word[i]);
    load_pulse();
  endtask

  // sclk edges while sload is high must leave the shift register alone
  task automatic clock_while_loading(input bit value);
    #(HALF);
    sload = 1'b1;
    model_held = model_word;
    #(HALF);
    clock_bit(value);
    #(HALF);
    sload = 1'b0;
  endtask

  task automatic apply_reset();
    #(HALF / 2);
    rst_n = 1'b0;
    model_word = '0;
    model_held = '0;
    check("reset asserted");
    #(HALF);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    int operation;
    bit [4:0] word;

    // reset from an unknown start
    #(HALF);
    code_in = 3'd5;
    apply_reset();
    check("reset released");

    // every code in normal operation
    for (int code = 0; code < 8; code++) begin
      code_in = 3'(code);
      check($sformatf("code_in %0d", code));
    end

    // every forced code, detector off and on, code_in set elsewhere
    for (int detect = 0; detect < 2; detect++)
      for (int code = 0; code < 8; code++) begin
        code_in = 3'(7 - code);
        write_word({1'b1, 1'(detect), 3'(code)});
        check($sformatf("forced code %0d det_en %0d", code, detect));
        code_in = 3'(code ^ 3'b101);
        check("code_in moved under force");
      end

    // force bit clear, forced code ignored
    write_word(5'b0_1_110);
    for (int code = 0; code < 8; code++) begin
      code_in = 3'(code);
      check($sformatf("force clear, code_in %0d", code));
    end

    // sload pulses with no shift
    write_word(5'b1_0_011);
    repeat (3) begin
      load_pulse();
      check("sload without shift");
    end

    // sclk while sload is high
    clock_while_loading(1'b1);
    check("sclk with sload high");
    load_pulse();
    check("load after ignored clock");

    // reset in the middle of a shift
    write_word(5'b1_1_111);
    check("forced before reset");
    clock_bit(1'b1);
    clock_bit(1'b0);
    apply_reset();
    check("reset in mid shift");
    clock_bit(1'b1);
    clock_bit(1'b1);
    clock_bit(1'b0);
    load_pulse();
    check("shift completed after reset");

    // random sequences
    for (int i = 0; i < RANDOM_OPS; i++) begin
      operation = $unsigned($random(seed)) % 16;
      case (operation)
        0, 1, 2, 3, 4:
          clock_bit(1'($random(seed)));
        5, 6:
          load_pulse();
        7, 8:
          code_in = 3'($random(seed));
        9, 10, 11: begin
          word = 5'($random(seed));
          write_word(word);
        end
        12:
          clock_while_loading(1'($random(seed)));
        13:
          if ($unsigned($random(seed)) % 8 == 0)
            apply_reset();
        default: begin
          code_in = 3'($random(seed));
          load_pulse();
        end
      endcase
      check($sformatf("random operation %0d", i));
    end

    $display("licwave_tar_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("licwave_tar_tb: finished");
    $finish;
  end

  // a hung sequence must not pass silently
  initial begin
    #(1ms);
    $display("licwave_tar_tb timed out");
    $fatal(1);
  end

endmodule
