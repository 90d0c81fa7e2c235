// Row sequencer and decoder as the column bench sees them through d_cosim
// One input and one output vector, because Verilator's d_cosim wrapper reorders ports.
`timescale 1ns/1ps
module column_logic (
    input  wire [21:0] in,
    output wire [16:0] out
);

    // inputs, most significant bit first on the instance
    wire       clk       = in[21];
    wire       rst_n     = in[20];
    wire [9:0] start_row = in[19:10];
    wire [9:0] exposure  = in[9:0];

    wire [9:0] read_row;
    wire [9:0] shutter_row;
    wire       rst, tx, sel, shutter_rst, shutter_tx, shr, shs, en, rd, tx_boost, clamp;

    row_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start_row(start_row), .exposure(exposure),
        .read_row(read_row), .shutter_row(shutter_row),
        .rst(rst), .tx(tx), .sel(sel), .shutter_rst(shutter_rst), .shutter_tx(shutter_tx),
        .shr(shr), .shs(shs), .en(en), .rd(rd), .tx_boost(tx_boost), .clamp(clamp)
    );

    wire [1023:0] rst_line, tx_line, sel_line;
    wire [31:0]   seg_line;

    row_decoder #(.ROWS(1024), .SEGMENT_ROWS(32)) decoder (
        .read_row(read_row), .shutter_row(shutter_row),
        .rst(rst), .tx(tx), .sel(sel), .shutter_rst(shutter_rst), .shutter_tx(shutter_tx),
        .rst_line(rst_line), .tx_line(tx_line), .sel_line(sel_line), .seg_line(seg_line)
    );

    // the rows and segments that the column deck draws
    assign out = {rst_line[30], rst_line[31], rst_line[32],
                  tx_line[30],  tx_line[31],  tx_line[32],
                  sel_line[30], sel_line[31], sel_line[32],
                  seg_line[0],  seg_line[1],
                  shr, shs, en, rd, tx_boost, clamp};

endmodule
