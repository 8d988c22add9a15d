// ---------------------------------------------------------------------------------------------
// pwr_seq_tb.v: testbench of the power-up sequencer
// ---------------------------------------------------------------------------------------------
// The RTL files carry no `timescale and follow this file on the iverilog line. The unit is set
// for the compilation unit and `resetall closes the file, so they get 1ns/1ps without the
// inherited-timescale warnings of -Wall.
timeunit 1ns;
timeprecision 1ps;
`timescale 1ns/1ps

// ---- one sequencer and its checks -----------------------------------------------------------

module pwr_seq_bench #(
    parameter [15:0] STARTUP_CYCLES = 16'd512,
    parameter [15:0] SETTLE_CYCLES  = 16'd8,
    parameter bit    USE_DEFAULT    = 1'b0
) (
    input  wire start,
    output reg  done
);

    localparam real    PERIOD        = 10.0;
    localparam [4:0]   RESET_CODE    = 5'd16;

    // pd falls on the third rising edge after por_n rises, for any STARTUP_CYCLES and
    // SETTLE_CYCLES. reset_sync raises rst_n on the second edge and OFF moves to WAIT on the
    // third, and an edge that follows por_n by a fraction of a cycle is the first.
    localparam integer RELEASE_EDGES = 3;

    // ready rises max(STARTUP_CYCLES, 1) + 5 + 1 + max(SETTLE_CYCLES, 1) edges after pd falls.
    // WAIT and SETTLE each end on the edge where count + 1 reaches their length, the first edge
    // for a length of 0 or 1. LOAD shifts on the five edges between them and t takes the code
    // on the LATCH edge after, so t is new for max(SETTLE_CYCLES, 1) edges before ready rises.
    localparam integer WAIT_EDGES    = (STARTUP_CYCLES == 16'd0) ? 1 : STARTUP_CYCLES;
    localparam integer SETTLE_EDGES  = (SETTLE_CYCLES == 16'd0) ? 1 : SETTLE_CYCLES;
    localparam integer LATCH_EDGES   = WAIT_EDGES + 5 + 1;
    localparam integer READY_EDGES   = LATCH_EDGES + SETTLE_EDGES;

    reg        clk      = 1'b0;
    reg        por_n    = 1'b1;
    reg        en       = 1'b1;
    reg  [4:0] code     = 5'd7;
    reg        host_sen = 1'b0;
    reg        host_sdi = 1'b0;
    reg        host_ld  = 1'b0;
    wire       pd;
    wire       ready;
    wire       sdo;
    wire [4:0] t;

    integer checks   = 0;
    integer failures = 0;
    string  label;

    generate
        if (USE_DEFAULT) begin : default_size
            pwr_seq dut (
                .clk      (clk),
                .por_n    (por_n),
                .en       (en),
                .code     (code),
                .host_sen (host_sen),
                .host_sdi (host_sdi),
                .host_ld  (host_ld),
                .pd       (pd),
                .ready    (ready),
                .sdo      (sdo),
                .t        (t)
            );
        end else begin : small_size
            pwr_seq #(
                .STARTUP_CYCLES (STARTUP_CYCLES),
                .SETTLE_CYCLES  (SETTLE_CYCLES)
            ) dut (
                .clk      (clk),
                .por_n    (por_n),
                .en       (en),
                .code     (code),
                .host_sen (host_sen),
                .host_sdi (host_sdi),
                .host_ld  (host_ld),
                .pd       (pd),
                .ready    (ready),
                .sdo      (sdo),
                .t        (t)
            );
        end
    endgenerate

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- helpers ----------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok)
            failures = failures + 1;
        $display("%s %s %s", ok ? "PASS" : "FAIL", label, what);
    endtask

    // Inputs change 1 ns after a rising edge and outputs are read there.
    task automatic tick;
        @(posedge clk);
        #1;
    endtask

    // Start-up from OFF, entered with por_n (from_por) or en just raised between edges. Counts
    // the edges up to the fall of pd, then from there to the rise of ready.
    task automatic start_up(input string name, input [4:0] expected, input bit from_por);
        reg [4:0] t_before;
        reg [4:0] t_wrong;
        reg [4:0] t_settle;
        reg       ready_settle;
        string    cause;
        integer   pd_edges;
        integer   edges;
        bit       pd_low;
        bit       held;
        bit       settled;

        check(pd === 1'b1 && ready === 1'b0,
              $sformatf("%s: pd = 1, ready = 0 before the first edge (pd = %b, ready = %b)",
                        name, pd, ready));

        t_before = t;
        held     = 1'b1;
        t_wrong  = t;

        // up to the fall of pd
        edges = 0;
        while (pd !== 1'b0 && edges < RELEASE_EDGES + 4) begin
            tick;
            edges = edges + 1;
            if (t !== t_before) begin
                held    = 1'b0;
                t_wrong = t;
            end
        end
        pd_edges = from_por ? RELEASE_EDGES : 1;
        cause    = from_por ? "por_n" : "en";
        check(edges == pd_edges && ready === 1'b0,
              $sformatf("%s: pd falls on edge %0d after %s rises (edge %0d, ready = %b)",
                        name, pd_edges, cause, edges, ready));

        // up to the rise of ready
        edges        = 0;
        pd_low       = 1'b1;
        settled      = 1'b0;
        t_settle     = t;
        ready_settle = ready;
        while (ready !== 1'b1 && edges < READY_EDGES + 16) begin
            tick;
            edges = edges + 1;
            if (pd !== 1'b0)
                pd_low = 1'b0;
            if (edges < LATCH_EDGES) begin
                if (t !== t_before) begin
                    held    = 1'b0;
                    t_wrong = t;
                end
            end else if (edges == LATCH_EDGES) begin
                settled      = (t === expected && ready === 1'b0);
                t_settle     = t;
                ready_settle = ready;
            end else if (ready !== 1'b1 && t !== expected) begin
                settled  = 1'b0;
                t_settle = t;
            end
        end

        check(edges == READY_EDGES,
              $sformatf("%s: ready rises %0d edges after pd falls (edges = %0d, ready = %b)",
                        name, READY_EDGES, edges, ready));
        check(pd_low, $sformatf("%s: pd stays low until READY", name));
        check(held,
              $sformatf("%s: t holds %0d until the LATCH edge, %0d after pd falls (t = %0d)",
                        name, t_before, LATCH_EDGES, t_wrong));
        check(settled,
              $sformatf("%s: t = %0d in SETTLE with ready = 0 (t = %0d, ready = %b)",
                        name, expected, t_settle, ready_settle));
        check(t === expected,
              $sformatf("%s: t = %0d at READY (t = %0d)", name, expected, t));
    endtask

    // Host load through the serial port, MSB first, then ld.
    task automatic host_load(input [4:0] value, output [4:0] seen);
        integer bit_index;

        host_sen = 1'b1;
        for (bit_index = 4; bit_index >= 0; bit_index = bit_index - 1) begin
            host_sdi        = value[bit_index];
            seen[bit_index] = sdo;
            tick;
        end
        host_sen = 1'b0;
        host_sdi = 1'b0;
        host_ld  = 1'b1;
        tick;
        host_ld  = 1'b0;
    endtask

    // por_n falls midway between edges and must act at once.
    task automatic reset_between_edges(input string name);
        reg [4:0] t_before;

        t_before = t;
        #2;
        por_n = 1'b0;
        #1;
        check(t_before !== RESET_CODE && t === RESET_CODE && pd === 1'b1 && ready === 1'b0,
              $sformatf("%s: t %0d to 16, pd = 1, ready = 0 at once (t = %0d, pd = %b, ready = %b)",
                        name, t_before, t, pd, ready));
    endtask

    // por_n rises a given time after the second rising edge of its low time.
    task automatic release_por(input real delay);
        repeat (2) @(posedge clk);
        #(delay);
        por_n = 1'b1;
    endtask

    task automatic power_down;
        en = 1'b0;
        repeat (2) tick;
    endtask

    // ---- stimulus ---------------------------------------------------------------------------

    initial begin : stimulus
        reg [4:0] seen;
        reg [4:0] t_before;
        integer   edge_index;
        bit       quiet;

        label = $sformatf("[STARTUP_CYCLES=%0d SETTLE_CYCLES=%0d]", STARTUP_CYCLES,
                          SETTLE_CYCLES);
        done  = 1'b0;
        wait (start === 1'b1);

        // power-on reset
        // The reset acts on the falling edge of por_n only, so it is driven low here.
        por_n = 1'b0;
        quiet = 1'b1;
        repeat (4) begin
            tick;
            if (pd !== 1'b1 || ready !== 1'b0 || t !== RESET_CODE)
                quiet = 1'b0;
        end
        check(quiet,
              $sformatf("por_n low: pd = 1, ready = 0, t = 16 (pd = %b, ready = %b, t = %0d)",
                        pd, ready, t));

        // start-up after power-on
        por_n = 1'b1;
        start_up("power-on", 5'd7, 1'b1);

        // host load after READY
        t_before = t;
        host_load(5'd21, seen);
        check(seen === t_before,
              $sformatf("host after READY: sdo reads back %0d (sdo = %0d)", t_before, seen));
        check(t === 5'd21,
              $sformatf("host after READY: load reaches t = 21 (t = %0d)", t));

        // en low
        en = 1'b0;
        #1;
        check(pd === 1'b0 && ready === 1'b1,
              $sformatf("en low: pd and ready hold until the edge (pd = %b, ready = %b)",
                        pd, ready));
        tick;
        check(pd === 1'b1 && ready === 1'b0,
              $sformatf("en low: pd = 1, ready = 0 at the next edge (pd = %b, ready = %b)",
                        pd, ready));
        quiet = 1'b1;
        repeat (3) begin
            tick;
            if (pd !== 1'b1 || ready !== 1'b0)
                quiet = 1'b0;
        end
        check(quiet,
              $sformatf("en low: pd = 1, ready = 0 over 3 more edges (pd = %b, ready = %b)",
                        pd, ready));

        // start-up again on en
        code = 5'd12;
        en   = 1'b1;
        start_up("en again", 5'd12, 1'b0);

        // code moving during the wait
        // The code is 9 one edge before the end of the wait and 1 one edge after it, so only a
        // sample on the last WAIT edge gives 19.
        power_down;
        code = 5'd3;
        en   = 1'b1;
        fork
            start_up("code moving", 5'd19, 1'b0);
            begin
                for (edge_index = 0; edge_index <= WAIT_EDGES; edge_index++) begin
                    tick;
                    if (edge_index == WAIT_EDGES - 2)
                        code = 5'd9;
                    else if (edge_index == WAIT_EDGES - 1)
                        code = 5'd19;
                    else if (edge_index == WAIT_EDGES)
                        code = 5'd1;
                    else
                        code = edge_index[0] ? 5'd30 : 5'd3;
                end
            end
        join

        // host load during start-up
        // A full host load starts on the edge after pd falls. Then sen and ld are held high,
        // with sdi toggling, from near the end of the wait through LOAD and the LATCH edge.
        power_down;
        code = 5'd25;
        en   = 1'b1;
        fork
            start_up("host in start-up", 5'd25, 1'b0);
            begin
                tick;
                host_load(5'd6, seen);
                edge_index = 6;
                while (edge_index < WAIT_EDGES - 3) begin
                    tick;
                    edge_index = edge_index + 1;
                end
                host_sen = 1'b1;
                host_ld  = 1'b1;
                while (edge_index < LATCH_EDGES) begin
                    host_sdi = ~host_sdi;
                    tick;
                    edge_index = edge_index + 1;
                end
                host_sen = 1'b0;
                host_sdi = 1'b0;
                host_ld  = 1'b0;
            end
        join
        repeat (2) tick;
        check(t === 5'd25,
              $sformatf("host in start-up: t = 25 two edges after READY (t = %0d)", t));

        // host load during SETTLE
        // sen and ld are held high on every SETTLE edge with sdi the inverse of the code's LSB,
        // so a port open in SETTLE changes t from the second of these edges on.
        power_down;
        code = 5'd10;
        en   = 1'b1;
        fork
            start_up("host in SETTLE", 5'd10, 1'b0);
            begin
                repeat (1 + LATCH_EDGES) tick;
                host_sen = 1'b1;
                host_sdi = ~code[0];
                host_ld  = 1'b1;
                edge_index = 0;
                while (ready !== 1'b1 && edge_index < SETTLE_EDGES + 16) begin
                    tick;
                    edge_index = edge_index + 1;
                end
                host_sen = 1'b0;
                host_sdi = 1'b0;
                host_ld  = 1'b0;
            end
        join
        repeat (2) tick;
        check(t === 5'd10,
              $sformatf("host in SETTLE: t = 10 two edges after READY (t = %0d)", t));

        // por_n low in OFF
        power_down;
        reset_between_edges("por_n low in OFF");
        code = 5'd14;
        en   = 1'b1;
        release_por(1.0);
        start_up("after por_n in OFF", 5'd14, 1'b1);

        // por_n low in WAIT, released just before an edge
        power_down;
        code = 5'd5;
        en   = 1'b1;
        repeat (1 + WAIT_EDGES / 2) tick;
        reset_between_edges("por_n low in WAIT");
        release_por(PERIOD - 0.25);
        start_up("after por_n in WAIT, 0.25 ns before an edge", 5'd5, 1'b1);

        // por_n low in LOAD, released just after an edge
        power_down;
        code = 5'd22;
        en   = 1'b1;
        repeat (1 + WAIT_EDGES + 2) tick;
        reset_between_edges("por_n low in LOAD");
        release_por(0.25);
        start_up("after por_n in LOAD, 0.25 ns after an edge", 5'd22, 1'b1);

        // por_n low in LATCH, released just before an edge
        power_down;
        code = 5'd9;
        en   = 1'b1;
        repeat (LATCH_EDGES) tick;
        reset_between_edges("por_n low in LATCH");
        release_por(PERIOD - 0.05);
        start_up("after por_n in LATCH, 0.05 ns before an edge", 5'd9, 1'b1);

        // por_n low in SETTLE
        power_down;
        code = 5'd27;
        en   = 1'b1;
        repeat (1 + LATCH_EDGES) tick;
        reset_between_edges("por_n low in SETTLE");
        release_por(1.0);
        start_up("after por_n in SETTLE", 5'd27, 1'b1);

        // por_n low after READY
        reset_between_edges("por_n low after READY");

        done = 1'b1;
    end

endmodule

// ---- top ------------------------------------------------------------------------------------

module pwr_seq_tb;

    reg  start_short   = 1'b0;
    reg  start_zero    = 1'b0;
    reg  start_default = 1'b0;
    wire done_short;
    wire done_zero;
    wire done_default;

    pwr_seq_bench #(
        .STARTUP_CYCLES (16'd20),
        .SETTLE_CYCLES  (16'd3),
        .USE_DEFAULT    (1'b0)
    ) short_bench (
        .start (start_short),
        .done  (done_short)
    );

    // Both waits at zero take one edge each, so ready rises exactly 8 edges after pd falls and
    // 11 after por_n rises.
    pwr_seq_bench #(
        .STARTUP_CYCLES (16'd0),
        .SETTLE_CYCLES  (16'd0),
        .USE_DEFAULT    (1'b0)
    ) zero_bench (
        .start (start_zero),
        .done  (done_zero)
    );

    // sequencer left at its own defaults of 512 and 8
    pwr_seq_bench #(
        .STARTUP_CYCLES (16'd512),
        .SETTLE_CYCLES  (16'd8),
        .USE_DEFAULT    (1'b1)
    ) default_bench (
        .start (start_default),
        .done  (done_default)
    );

    initial begin
        start_short = 1'b1;
        wait (done_short === 1'b1);
        start_zero = 1'b1;
        wait (done_zero === 1'b1);
        start_default = 1'b1;
        wait (done_default === 1'b1);
        $display("pwr_seq_tb: %0d checks, %0d failed",
                 short_bench.checks + zero_bench.checks + default_bench.checks,
                 short_bench.failures + zero_bench.failures + default_bench.failures);
        $finish;
    end

endmodule

`resetall
