// Reset test of the trim decoder: en is held low from time zero while the trim
// pins float and then carry X, as on a tester before the trim is loaded. Every
// sel and sel_n output must stay known throughout.

`timescale 1ns / 10ps

module trim_decoder_reset_tb;

  logic        en;
  logic [4:0]  trim;
  logic [31:0] sel;
  logic [31:0] sel_n;

  int unknowns = 0;
  int checks = 0;

  trim_decoder dut (
      .en(en),
      .trim(trim),
      .sel(sel),
      .sel_n(sel_n)
  );

  task automatic count(input string phase);
    int found;
    found = 0;
    for (int bit_index = 0; bit_index < 32; bit_index++) begin
      if ($isunknown(sel[bit_index])) found++;
      if ($isunknown(sel_n[bit_index])) found++;
    end
    checks++;
    if (found > 0)
      $display("%s: %0d unknown outputs, sel=%b sel_n=%b", phase, found, sel, sel_n);
    unknowns += found;
  endtask

  initial begin
    en = 1'b0;
    trim = 5'bzzzzz;
    #0.5;
    count("en low, trim floating, t = 0.5 ns");
    #10;
    count("en low, trim floating");

    trim = 5'bxxxxx;
    #10;
    count("en low, trim unknown");

    // one pin at a time resolves, the others still unknown
    for (int pin = 0; pin < 5; pin++) begin
      trim = 5'bxxxxx;
      trim[pin] = 1'b1;
      #10;
      count("en low, one trim pin known");
    end

    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      #10;
      count("en low, trim loaded");
    end

    trim = 5'd16;
    #10;
    en = 1'b1;
    #10;
    count("en high, trim 16");

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
