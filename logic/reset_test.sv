// ------------------------------------------------------------------------------
// reset_test.sv: unknown outputs of pll_ctrl after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk;
  logic       rst_n;
  logic       fb;
  logic       phase_flag;
  logic       reg_write;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;

  logic [7:0] reg_rdata;
  logic       en_bias;
  logic       en_vco;
  logic       en_pump;
  logic       en_preset;
  logic       sel_lo;
  logic       sel_hi;
  logic [4:0] dac_mag;
  logic       dac_neg;
  logic       hold;
  logic       tail_bypass;
  logic [3:0] band;
  logic [4:0] trim;
  logic [4:0] ndiv;
  logic       lock;
  logic       cal_done;
  logic       cal_fail;

  logic [7:0] rdata_unknown;
  int         unknowns;

  pll_ctrl dut (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .fb          (fb),
    .phase_flag  (phase_flag),
    .reg_write   (reg_write),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .en_bias     (en_bias),
    .en_vco      (en_vco),
    .en_pump     (en_pump),
    .en_preset   (en_preset),
    .sel_lo      (sel_lo),
    .sel_hi      (sel_hi),
    .dac_mag     (dac_mag),
    .dac_neg     (dac_neg),
    .hold        (hold),
    .tail_bypass (tail_bypass),
    .band        (band),
    .trim        (trim),
    .ndiv        (ndiv),
    .lock        (lock),
    .cal_done    (cal_done),
    .cal_fail    (cal_fail)
  );

  // REF at 250 MHz, FB slightly slower and offset
  initial begin
    ref_clk = 1'b0;
    forever #2.0 ref_clk = !ref_clk;
  end

  initial begin
    fb = 1'b0;
    #0.7;
    forever #2.1 fb = !fb;
  end

  // ------------------------------------------------------------------------------
  // Unknown bits
  // ------------------------------------------------------------------------------

  task automatic check(input string name, input logic [7:0] value, input int width);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        unknowns++;
        if (width == 1) $display("unknown: %s", name);
        else            $display("unknown: %s[%0d]", name, i);
      end
  endtask

  // ------------------------------------------------------------------------------
  // Reset sequence
  // ------------------------------------------------------------------------------

  initial begin
    rst_n         = 1'b1;
    phase_flag    = 1'b0;
    reg_write     = 1'b0;
    reg_addr      = 4'h0;
    reg_wdata     = 8'h00;
    unknowns      = 0;
    rdata_unknown = 8'h00;

    // Assert after time zero so that the reset edge is seen
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);

    // Read back every address
    for (int address = 0; address < 16; address++) begin
      @(negedge ref_clk) reg_addr = 4'(address);
      #0.5;
      for (int i = 0; i < 8; i++)
        if ($isunknown(reg_rdata[i])) rdata_unknown[i] = 1'b1;
    end

    for (int i = 0; i < 8; i++)
      if (rdata_unknown[i]) begin
        unknowns++;
        $display("unknown: reg_rdata[%0d]", i);
      end

    // Other output ports
    check("en_bias",     {7'b0, en_bias},     1);
    check("en_vco",      {7'b0, en_vco},      1);
    check("en_pump",     {7'b0, en_pump},     1);
    check("en_preset",   {7'b0, en_preset},   1);
    check("sel_lo",      {7'b0, sel_lo},      1);
    check("sel_hi",      {7'b0, sel_hi},      1);
    check("dac_mag",     {3'b0, dac_mag},     5);
    check("dac_neg",     {7'b0, dac_neg},     1);
    check("hold",        {7'b0, hold},        1);
    check("tail_bypass", {7'b0, tail_bypass}, 1);
    check("band",        {4'b0, band},        4);
    check("trim",        {3'b0, trim},        5);
    check("ndiv",        {3'b0, ndiv},        5);
    check("lock",        {7'b0, lock},        1);
    check("cal_done",    {7'b0, cal_done},    1);
    check("cal_fail",    {7'b0, cal_fail},    1);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
