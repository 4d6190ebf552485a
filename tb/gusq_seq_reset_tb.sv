`timescale 1ns/10ps

module gusq_seq_reset_tb;

  // two sequencers powered up with unknown flops, one with en high and
  // one with en floating; each is reset by a real edge on its own en
  logic clk = 1'bx;
  logic [1:0] en = 2'bx1;
  wire  [1:0] pwr_on, buf_on, ready;

  gusq_seq from_high (
    .clk    (clk),
    .en     (en[0]),
    .pwr_on (pwr_on[0]),
    .buf_on (buf_on[0]),
    .ready  (ready[0])
  );

  gusq_seq from_unknown (
    .clk    (clk),
    .en     (en[1]),
    .pwr_on (pwr_on[1]),
    .buf_on (buf_on[1]),
    .ready  (ready[1])
  );

  // 40 MHz, rising edges at 25 ns steps from 12.5 ns
  initial begin
    #5 clk = 1'b0;
    forever begin
      #7.5 clk = 1'b1;
      #12.5 clk = 1'b0;
      #5;
    end
  end

  // each output unknown at any sample after a reset counts once
  string names [3] = '{"pwr_on", "buf_on", "ready"};
  bit unknown [2][4][3];
  int reset_count = 0;
  int samples = 0;

  task automatic sample(input int resets);
    logic [2:0] outputs;
    samples++;
    for (int dut = 0; dut < 2; dut++) begin
      outputs = {ready[dut], buf_on[dut], pwr_on[dut]};
      for (int i = 0; i < 3; i++)
        if ($isunknown(outputs[i]) && !unknown[dut][resets][i]) begin
          unknown[dut][resets][i] = 1;
          $display("%s %s unknown at %0.2f ns, after reset %0d",
                   dut == 0 ? "from_high" : "from_unknown", names[i], $realtime, resets);
        end
    end
  endtask

  task automatic watch(input int cycles, input int resets);
    repeat (cycles) begin
      #12.5 sample(resets);
      #12.5 sample(resets);
    end
  endtask

  // en rises, counts past ready, and falls, away from the rising edges
  task automatic wake(input int dut, input int resets);
    #5 en[dut] = 1'b1;
    watch(6, resets);
    if (ready[dut] !== 1'b1 || buf_on[dut] !== 1'b1)
      $display("%s not ready after six edges", dut == 0 ? "from_high" : "from_unknown");
  endtask

  int total;

  initial begin
    #10;
    if (!$isunknown({buf_on, ready}))
      $fatal(1, "the flops did not start unknown, so no reset is tested");

    // 1 to 0 and x to 0 with the clock running
    en = 2'b00;
    watch(4, 0);
    wake(0, 1);
    wake(1, 1);

    // 1 to 0 at full count, and x to 0 after en floated
    #3 en[0] = 1'b0;
    en[1] = 1'bx;
    #50 en[1] = 1'b0;
    watch(4, 2);

    // again with the clock stopped low, so that no edge helps
    #3 en = 2'b11;
    watch(2, 2);
    force clk = 1'b0;
    en = 2'bx0;
    #40 en[1] = 1'b0;
    watch(4, 3);
    release clk;
    #3 watch(2, 3);

    total = 0;
    foreach (unknown[dut, resets, i]) total += unknown[dut][resets][i];
    $display("%0d samples after resets", samples);
    $display("reset_x = %0d", total);
    $finish;
  end

endmodule
