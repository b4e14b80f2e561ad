// Self-checking testbench of the trim decoder: every code with en low and high,
// against a one-hot shift as the reference model.

`timescale 1ns / 10ps

module trim_decoder_tb;

  logic        en;
  logic [4:0]  trim;
  logic [31:0] sel;
  logic [31:0] sel_n;

  int failures = 0;
  int vectors = 0;

  trim_decoder dut (
      .en(en),
      .trim(trim),
      .sel(sel),
      .sel_n(sel_n)
  );

  function automatic logic [31:0] reference(input logic enable, input logic [4:0] code);
    return enable ? (32'd1 << code) : 32'd0;
  endfunction

  // 4-state compare, so an X or Z output counts as a mismatch
  task automatic check(input logic enable, input logic [4:0] code);
    logic [31:0] expected;
    expected = reference(enable, code);
    vectors++;
    if (sel !== expected) begin
      failures++;
      $display("mismatch en=%b trim=%0d sel=%h expected %h", enable, code, sel, expected);
    end
    if (sel_n !== ~expected) begin
      failures++;
      $display("mismatch en=%b trim=%0d sel_n=%h expected %h", enable, code, sel_n, ~expected);
    end
  endtask

  initial begin
    for (int enable = 0; enable < 2; enable++) begin
      for (int code = 0; code < 32; code++) begin
        en = enable[0];
        trim = code[4:0];
        #10;
        check(en, trim);
      end
    end

    // en toggled at every code, as at a wake with the trim already loaded
    for (int code = 31; code >= 0; code--) begin
      trim = code[4:0];
      en = 1'b0;
      #10;
      check(en, trim);
      en = 1'b1;
      #10;
      check(en, trim);
    end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
