// ---------------------------------------------------------------------------------------------
// trim_reg.v: serial 5-bit trim register of the bandgap
// ---------------------------------------------------------------------------------------------
// Bits shift in MSB first while sen is high and move to T0..T4 on a clock with ld high. The
// shift register's MSB leaves on sdo, so registers can be chained and read back.

module trim_reg (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sen,
    input  wire       sdi,
    input  wire       ld,
    output wire       sdo,
    output wire [4:0] t
);

    localparam [4:0] RESET_CODE = 5'd16;

    reg [4:0] shift;
    reg [4:0] code;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= RESET_CODE;
            code  <= RESET_CODE;
        end else begin
            if (sen)
                shift <= {shift[3:0], sdi};
            if (ld)
                code <= shift;
        end
    end

    assign sdo = shift[4];
    assign t   = code;

endmodule
