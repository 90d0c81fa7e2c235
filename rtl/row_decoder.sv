// Row lines of the array from the sequencer's read and shutter addresses and phases. The read row
// takes RST, TX and SEL, the shutter row takes the shutter's RST and TX (ORed where both name one
// row), and the read row's segment takes SEG with SEL. Every other line stays low.
module row_decoder #(
    parameter int ROWS = 1024,
    parameter int SEGMENT_ROWS = 32
) (
    input  logic [$clog2(ROWS)-1:0]      read_row,
    input  logic [$clog2(ROWS)-1:0]      shutter_row,
    input  logic                         rst,
    input  logic                         tx,
    input  logic                         sel,
    input  logic                         shutter_rst,
    input  logic                         shutter_tx,
    output logic [ROWS-1:0]              rst_line,
    output logic [ROWS-1:0]              tx_line,
    output logic [ROWS-1:0]              sel_line,
    output logic [ROWS/SEGMENT_ROWS-1:0] seg_line
);

    localparam int ROW_BITS = $clog2(ROWS);
    localparam int SEGMENT_BITS = ROW_BITS - $clog2(SEGMENT_ROWS);
    localparam int SEGMENTS = ROWS / SEGMENT_ROWS;

    for (genvar row = 0; row < ROWS; row++) begin : g_row
        wire read = read_row == ROW_BITS'(row);
        wire shutter = shutter_row == ROW_BITS'(row);
        assign rst_line[row] = (rst && read) || (shutter_rst && shutter);
        assign tx_line[row]  = (tx && read) || (shutter_tx && shutter);
        assign sel_line[row] = sel && read;
    end

    for (genvar segment = 0; segment < SEGMENTS; segment++) begin : g_segment
        assign seg_line[segment] = sel && read_row[ROW_BITS-1 -: SEGMENT_BITS] == SEGMENT_BITS'(segment);
    end

endmodule
