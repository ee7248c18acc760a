// MENCA's model with the parameters a run passes in MENCA_PARAMETERS, its clock and outputs;
// the including testbench declares gain, inp and inn first
`ifndef MENCA_PARAMETERS
`define MENCA_PARAMETERS
`endif

    logic clk = 1'b0;
    logic pd = 1'b1;
    real outp, outn;
    logic sample, ready;

    menca #(`MENCA_PARAMETERS) dut (
        .clk(clk),
        .pd(pd),
        .gain(gain),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn),
        .sample(sample),
        .ready(ready)
    );

    always #10 clk = !clk;
