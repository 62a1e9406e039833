// Power-up reset of cal_fsm with unknown registers and inputs.
`timescale 1ns / 1ps
module reset_tb;
  logic       clk, rst_n, ref_32k, wake;
  logic [5:0] coarse;
  logic [4:0] fine;
  logic       div_en, settle, cal_done, cal_error, wake_out;
  int         unknown = 0;

  cal_fsm dut (.*);

  task automatic count_unknown(input string when);
    logic [15:0] outputs;
    outputs = {coarse, fine, div_en, settle, cal_done, cal_error, wake_out};
    for (int index = 0; index < 16; ++index)
      if ($isunknown(outputs[index])) begin
        unknown += 1;
        $display("* unknown output bit %0d %s", index, when);
      end
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      #10 clk = 1;
      #10 clk = 0;
    end
  endtask

  initial begin
    // POWER-UP: CLOCK, RESET AND INPUTS UNKNOWN
    clk = 1'bx;
    rst_n = 1'bx;
    ref_32k = 1'bx;
    wake = 1'bx;
    #7 rst_n = 0;
    #1 count_unknown("as reset falls, before any clock edge");

    // The clock starts while reset is held; the reference is still unknown.
    clk = 0;
    cycles(4);
    count_unknown("after four cycles in reset");

    // RELEASE
    ref_32k = 0;
    #3 rst_n = 1;
    cycles(1);
    count_unknown("one cycle after release");
    cycles(8);
    count_unknown("nine cycles after release");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
