// ----------------------------------------------------------------------------
// tb_relay.v : relay temperature sweep, up and down
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_relay;

  // A string override needs its quotes escaped (-Ptb_relay.CORNER=\"ss\")
  parameter      CORNER    = "tt";
  parameter real POWERUP_C = -40.0;

  // sweep ends, in twentieths of a degree C
  localparam COLD  = -800;
  localparam HOT   = 4000;
  localparam STEPS = 20.0;

  reg  supply;
  reg  ground;
  wire VDD = supply;
  wire VSS = ground;
  wire OUT;

  integer step;
  reg     last;

  relay #(.CORNER(CORNER)) dut (.VDD(VDD), .VSS(VSS), .OUT(OUT));

  // Every temperature is an integer over STEPS, so a level written to two
  // decimals in the model is met exactly rather than after a summed error.
  task settle(input integer at);
    begin
      dut.temp_c = at / STEPS;
      #1;
      if (last === 1'b0 && OUT === 1'b1)
        $display("rose_c = %.2f", dut.temp_c);
      else if (last === 1'b1 && OUT === 1'b0)
        $display("fell_c = %.2f", dut.temp_c);
      // a change to or from x is reported as such
      else if (last !== OUT)
        $display("other_c = %.2f (%b to %b)", dut.temp_c, last, OUT);
      last = OUT;
    end
  endtask

  initial begin
    // power-up
    supply = 1'b0;
    ground = 1'b0;
    dut.temp_c = POWERUP_C;
    #1 supply = 1'b1;
    #1 $display("corner = %0s", CORNER);
    $display("powerup_out = %b", OUT);

    // up and down
    dut.temp_c = COLD / STEPS;
    #1 last = OUT;
    $display("out_cold = %b", OUT);
    for (step = COLD + 1; step <= HOT; step = step + 1)
      settle(step);
    $display("out_hot = %b", OUT);
    for (step = HOT - 1; step >= COLD; step = step - 1)
      settle(step);
    $finish;
  end

endmodule
