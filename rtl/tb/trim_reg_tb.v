// ---------------------------------------------------------------------------------------------
// trim_reg_tb.v: testbench of the serial trim register
// ---------------------------------------------------------------------------------------------
// The RTL files carry no `timescale and follow this file on the iverilog line. The unit is set
// for the compilation unit and `resetall closes the file, so they get 1ns/1ps without the
// inherited-timescale warnings of -Wall.
timeunit 1ns;
timeprecision 1ps;
`timescale 1ns/1ps

module trim_reg_tb;

    localparam real  PERIOD     = 10.0;
    localparam [4:0] RESET_CODE = 5'd16;

    reg        clk   = 1'b0;
    reg        rst_n = 1'b1;
    reg        sen   = 1'b0;
    reg        sdi   = 1'b0;
    reg        ld    = 1'b0;
    wire       sdo;
    wire [4:0] t;

    integer checks   = 0;
    integer failures = 0;

    trim_reg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .sen   (sen),
        .sdi   (sdi),
        .ld    (ld),
        .sdo   (sdo),
        .t     (t)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- helpers ----------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok)
            failures = failures + 1;
        $display("%s %s", ok ? "PASS" : "FAIL", what);
    endtask

    // Inputs change 1 ns after a rising edge and outputs are read there.
    task automatic tick;
        @(posedge clk);
        #1;
    endtask

    // Shift a code in MSB first with ld low. Returns what sdo showed before each edge and
    // whether t kept its value throughout.
    task automatic shift_in(input [4:0] value, output [4:0] seen, output bit held,
                            output [4:0] t_wrong);
        reg [4:0] t_before;
        integer   bit_index;

        t_before = t;
        held     = 1'b1;
        t_wrong  = t;
        sen      = 1'b1;
        ld       = 1'b0;
        for (bit_index = 4; bit_index >= 0; bit_index = bit_index - 1) begin
            sdi             = value[bit_index];
            seen[bit_index] = sdo;
            tick;
            if (t !== t_before) begin
                held    = 1'b0;
                t_wrong = t;
            end
        end
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    task automatic latch;
        ld = 1'b1;
        tick;
        ld = 1'b0;
    endtask

    // ---- stimulus ---------------------------------------------------------------------------

    initial begin : stimulus
        reg [4:0] previous;
        reg [4:0] seen;
        reg [4:0] t_wrong;
        reg [4:0] t_before;
        bit       held;
        integer   value;
        bit       quiet;

        // reset value
        // The reset acts on the falling edge of rst_n only, so it is driven low after time 0.
        #1;
        rst_n = 1'b0;
        #2;
        check(t === RESET_CODE && sdo === 1'b1,
              $sformatf("reset: t = 16, sdo = 1 (t = %0d, sdo = %b)", t, sdo));

        tick;
        rst_n = 1'b1;

        // every code, latched and read back
        previous = RESET_CODE;
        for (value = 0; value < 32; value = value + 1) begin
            shift_in(value[4:0], seen, held, t_wrong);
            check(held,
                  $sformatf("code %0d: t holds %0d while bits shift with ld low (t = %0d)",
                            value, previous, t_wrong));
            check(seen === previous,
                  $sformatf("code %0d: sdo reads back the previous code %0d (sdo = %0d)",
                            value, previous, seen));
            latch;
            check(t === value[4:0],
                  $sformatf("code %0d: t after ld (t = %0d)", value, t));
            previous = value[4:0];
        end

        // shift register holds with sen low
        shift_in(5'd10, seen, held, t_wrong);
        sen   = 1'b0;
        quiet = 1'b1;
        repeat (3) begin
            sdi = ~sdi;
            tick;
            if (t !== 5'd31)
                quiet = 1'b0;
        end
        latch;
        check(quiet && t === 5'd10,
              $sformatf("sen low: shift register holds 10 over 3 edges (t = %0d)", t));

        // sen and ld in one cycle
        shift_in(5'b10011, seen, held, t_wrong);
        sen = 1'b1;
        sdi = 1'b0;
        ld  = 1'b1;
        tick;
        sen = 1'b0;
        ld  = 1'b0;
        check(t === 5'b10011,
              $sformatf("sen with ld: t gets the old contents 19, not 6 (t = %0d)", t));
        latch;
        check(t === 5'b00110,
              $sformatf("sen with ld: the shift still happened, next ld gives 6 (t = %0d)", t));

        // reset between edges
        #2;
        rst_n = 1'b0;
        #1;
        check(t === RESET_CODE && sdo === 1'b1,
              $sformatf("rst_n low between edges: t = 16, sdo = 1 at once (t = %0d, sdo = %b)",
                        t, sdo));

        t_before = t;
        sen      = 1'b1;
        sdi      = 1'b0;
        ld       = 1'b1;
        repeat (2) tick;
        check(t === t_before && sdo === 1'b1,
              $sformatf("rst_n low: sen and ld ignored over 2 edges (t = %0d, sdo = %b)",
                        t, sdo));

        sen   = 1'b0;
        ld    = 1'b0;
        rst_n = 1'b1;
        shift_in(5'd0, seen, held, t_wrong);
        check(seen === RESET_CODE,
              $sformatf("after reset: sdo shifts out 16 (sdo = %0d)", seen));

        $display("trim_reg_tb: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule

`resetall
