// -----------------------------------------------------------------------------
// qie_seq_cosim.sv    sequencer wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module qie_seq_cosim (
    input  wire clk,
    input  wire pd,
    input  wire rst_n,
    input  wire cmp1,
    input  wire cmp2,
    input  wire cmp3,
    input  wire cmp4,
    output wire code0,
    output wire code1,
    output wire valid,
    output wire bank,
    output wire samp_a,
    output wire samp_b,
    output wire strobe,
    output wire pre,
    output wire rst_a,
    output wire rst_b,
    output wire sel0,
    output wire sel1,
    output wire sel2,
    output wire sel3,
    output wire sel4,
    output wire sel5,
    output wire sel6,
    output wire sel7,
    output wire pda
);

    qie_seq sequencer (.*);

endmodule
