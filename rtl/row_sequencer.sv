// Row sequencer of the column: a clock counter steps through the 100 clocks of a row, and the read
// and shutter rows advance together at the end of every row, wrapping after row 1023. The first edge
// after rst_n rises takes the start row and the exposure from their inputs and begins the start row
// at clock 0. Every output and every row address is a flip-flop that rst_n clears asynchronously, so
// a reset idles the row lines and the column phases at once, and leaves nothing unknown even if it
// sees no clock edge. The minimum reset is rst_n low for 2 ns with no clock edge needed (the slow
// view's minimum reset pulse of the flip-flops is 0.37 ns for a sharp edge, about 1.3 ns for a 0.5 ns
// edge), released a recovery time before a rising edge of clk. The start row and the exposure must
// be stable over that first edge; they are timed as inputs and are not taken again while running.
module row_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] start_row,
    input  logic [9:0] exposure,
    output logic [9:0] read_row,
    output logic [9:0] shutter_row,
    output logic       rst,
    output logic       tx,
    output logic       sel,
    output logic       shutter_rst,
    output logic       shutter_tx,
    output logic       shr,
    output logic       shs,
    output logic       en,
    output logic       rd,
    output logic       tx_boost,
    output logic       clamp
);

    localparam logic [6:0] LAST_COUNT = 7'd99;

    logic       running;
    logic [6:0] count;
    logic [6:0] next_count;

    assign next_count = (!running || count == LAST_COUNT) ? 7'd0 : count + 7'd1;

    // clock and row counters
    // rst_n has no synchroniser here, because the first edge after its release must begin the row.
    // Its source must release it away from the rising edge of clk (it is timed as an input).
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running     <= 1'b0;
            count       <= 7'd0;
            read_row    <= 10'd0;
            shutter_row <= 10'd0;
        end else begin
            running <= 1'b1;
            count   <= next_count;
            if (!running) begin
                read_row    <= start_row;
                shutter_row <= start_row + exposure;
            end else if (count == LAST_COUNT) begin
                read_row    <= read_row + 10'd1;
                shutter_row <= shutter_row + 10'd1;
            end
        end

    // phases of the clock that the edge begins
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sel         <= 1'b0;
            clamp       <= 1'b0;
            rst         <= 1'b0;
            rd          <= 1'b0;
            shr         <= 1'b0;
            tx          <= 1'b0;
            shs         <= 1'b0;
            en          <= 1'b0;
            shutter_rst <= 1'b0;
            shutter_tx  <= 1'b0;
            tx_boost    <= 1'b0;
        end else begin
            sel         <= 1'b1;
            clamp       <= next_count <= 7'd6;
            rst         <= next_count <= 7'd5;
            // The shutter shares the read's hard reset: its RST and TX are high while the pixel
            // supply is pulled low, so one pulse a row serves both and halves the charge it moves.
            rd          <= next_count >= 7'd1 && next_count <= 7'd2;
            // SHR falls three clocks before TX rises and EN two clocks after SHS falls, because the
            // column phases run along the bottom of the array from one side and reach the far
            // column 12 to 17 ns after the near one, SHS about 5 ns later than EN.
            shr         <= next_count <= 7'd36;
            tx          <= next_count >= 7'd40 && next_count <= 7'd47;
            shs         <= next_count >= 7'd49 && next_count <= 7'd87;
            en          <= next_count <= 7'd89;
            shutter_rst <= next_count <= 7'd5;
            shutter_tx  <= next_count >= 7'd1 && next_count <= 7'd4;
            // The row drivers take TX to 4.5 V while this phase is high, so a shutter's TX first ties
            // the photodiode side to FD as the pixel supply falls, and steps to 3.0 V a clock before
            // the supply rises again. It meets TX only in a shutter.
            tx_boost    <= next_count == 7'd1;
        end

endmodule
