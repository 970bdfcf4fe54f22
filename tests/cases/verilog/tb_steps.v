// ----------------------------------------------------------------------------
// tb_steps.v : relay driven from a table of supply and temperature
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_steps;

  parameter CORNER = "tt";

  reg  supply;
  reg  ground;
  real temp;
  wire VDD = supply;
  wire VSS = ground;
  wire OUT;

  integer file;
  integer count;
  integer line;

  relay #(.CORNER(CORNER)) dut (.VDD(VDD), .VSS(VSS), .OUT(OUT));

  initial begin
    // one line a step: VDD and VSS (0, 1, x or z), then temp_c
    file = $fopen("steps.txt", "r");
    if (file == 0)
      $fatal(1, "tb_steps: no steps.txt");
    line = 0;
    count = $fscanf(file, "%b %b %f\n", supply, ground, temp);
    while (count == 3) begin
      line = line + 1;
      dut.temp_c = temp;
      #1 $display("step %0d out %b", line, OUT);
      count = $fscanf(file, "%b %b %f\n", supply, ground, temp);
    end
    $fclose(file);
    $finish;
  end

endmodule
