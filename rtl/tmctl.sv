// Test-mode pump-cycle counter

module tmctl (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    input  logic PENS,
    input  logic SE,
    input  logic SI,
    output logic SO
);

    localparam int WINDOW = 128;

    logic       first_half;
    logic       last_flag;
    logic       counting;
    logic [6:0] cycles;
    logic [8:0] halves;
    logic [7:0] code;

    logic [1:0] flags_now;
    logic       burst_start;
    logic [8:0] halves_next;

    // First half cycle's enable, as clkgen sampled it at the rising edge
    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) first_half <= 1'b0;
        else        first_half <= PENS;

    // PENS at the rising edge is the second half cycle's enable
    assign flags_now   = {1'b0, first_half} + {1'b0, PENS};
    assign burst_start = (first_half && !last_flag) || (PENS && !first_half);
    assign halves_next = halves + {7'd0, flags_now};

    // Count windows of 128 cycles, each opened where a burst starts
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            last_flag <= 1'b0;
            counting  <= 1'b0;
            cycles    <= '0;
            halves    <= '0;
        end else begin
            last_flag <= PENS;
            if (!TEST) begin
                counting <= 1'b0;
                cycles   <= '0;
                halves   <= '0;
            end else if (counting) begin
                cycles <= cycles + 7'd1;
                halves <= halves_next;
                if (cycles == 7'(WINDOW - 1)) counting <= 1'b0;
            end else if (burst_start) begin
                counting <= 1'b1;
                cycles   <= 7'd1;
                halves   <= {7'd0, flags_now};
            end
        end

    // Code register: half the total at each window's end, shifted out in scan
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            code <= '0;
        else if (SE)
            code <= {code[6:0], SI};
        else if (TEST && counting && cycles == 7'(WINDOW - 1))
            code <= halves_next[8:1];

    assign SO = code[7];

endmodule
