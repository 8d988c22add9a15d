// ---------------------------------------------------------------------------------------------
// pwr_seq.v: power-up sequencer and trim load of the bandgap
// ---------------------------------------------------------------------------------------------
// The host's serial port reaches the trim register only once READY is high, so a load during
// start-up cannot be overwritten by the sequencer's own load, or half-shifted by it. READY waits
// SETTLE_CYCLES after the code is latched, because VREF steps and glitches while the tap
// switches change over. STARTUP_CYCLES counts the host's clock: 512 cycles at 1 MHz are over ten
// times the startup bench's largest t99, 47.1 us (ss_cold_2v4, the slowest corner).

module pwr_seq #(
    parameter [15:0] STARTUP_CYCLES = 16'd512,
    parameter [15:0] SETTLE_CYCLES  = 16'd8
) (
    input  wire       clk,
    input  wire       por_n,
    input  wire       en,
    input  wire [4:0] code,
    input  wire       host_sen,
    input  wire       host_sdi,
    input  wire       host_ld,
    output reg        pd,
    output reg        ready,
    output wire       sdo,
    output wire [4:0] t
);

    localparam [2:0] OFF    = 3'd0,
                     WAIT   = 3'd1,
                     LOAD   = 3'd2,
                     LATCH  = 3'd3,
                     SETTLE = 3'd4,
                     ON     = 3'd5;

    reg [2:0]  state;
    reg [15:0] count;
    reg [2:0]  bit_index;
    reg [4:0]  code_held;
    reg [1:0]  reset_sync;

    // power-on reset, asserted at once and released on the clock
    always @(posedge clk or negedge por_n) begin
        if (!por_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    wire rst_n = reset_sync[1];

    // A wait of zero cycles ends on its first clock rather than wrapping the counter.
    wire startup_done = ({1'b0, count} + 17'd1 >= {1'b0, STARTUP_CYCLES});
    wire settle_done  = ({1'b0, count} + 17'd1 >= {1'b0, SETTLE_CYCLES});

    // state machine
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= OFF;
            count     <= 16'd0;
            bit_index <= 3'd0;
            code_held <= 5'd0;
            pd        <= 1'b1;
            ready     <= 1'b0;
        end else if (!en) begin
            state <= OFF;
            pd    <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    state <= WAIT;
                    count <= 16'd0;
                    pd    <= 1'b0;
                end
                WAIT: begin
                    if (startup_done) begin
                        state     <= LOAD;
                        bit_index <= 3'd4;
                        code_held <= code;
                    end else begin
                        count <= count + 16'd1;
                    end
                end
                LOAD: begin
                    if (bit_index == 3'd0)
                        state <= LATCH;
                    else
                        bit_index <= bit_index - 3'd1;
                end
                LATCH: begin
                    state <= SETTLE;
                    count <= 16'd0;
                end
                SETTLE: begin
                    if (settle_done) begin
                        state <= ON;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 16'd1;
                    end
                end
                default: ;
            endcase
        end
    end

    // serial port of the trim register
    wire seq_load  = (state == LOAD);
    wire host_port = ready;
    wire reg_sen   = seq_load | (host_port & host_sen);
    wire reg_sdi   = seq_load ? code_held[bit_index] : host_sdi;
    wire reg_ld    = (state == LATCH) | (host_port & host_ld);

    trim_reg trim (
        .clk   (clk),
        .rst_n (rst_n),
        .sen   (reg_sen),
        .sdi   (reg_sdi),
        .ld    (reg_ld),
        .sdo   (sdo),
        .t     (t)
    );

endmodule
