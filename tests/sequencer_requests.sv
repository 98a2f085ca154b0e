// ============================================================================
// sequencer_requests.sv   every request served exactly once
// ============================================================================

`timescale 1ps/1ps

module sequencer_requests #(
    parameter integer PERIOD_PS = 10000,
    parameter integer ACCESS_PS = 7500,
    parameter integer HOLD_PS   = PERIOD_PS - PERIOD_PS / 2
);

    localparam integer MARGIN_LEVEL = 1;

    logic        RST_N;
    logic        CLK = 1'b0, REQ = 1'b0, WE = 1'b0, MARGIN = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [1:0]  WDATA = 2'd0, RDATA;
    logic        VALID, CMP;
    logic [15:0] sel;
    logic        go, write_en, margin_en;
    logic [3:1]  t;
    logic        rest, bit1, bit0;

    domgain_sequencer dut (.*);

    timer_standin #(.ACCESS_PS(ACCESS_PS), .MARGIN_LEVEL(MARGIN_LEVEL)) column (.*);

    integer errors = 0;

    // ------------------------------------------------------------------------
    // Requests
    // ------------------------------------------------------------------------
    //
    // Inputs change half a period before the edge that starts an access and
    // are held for HOLD_PS after it. Between requests the data pins carry
    // noise from a fixed seed, which an open latch would pass on.

    integer seed = 7;
    integer edges = 0;
    integer memory [16];
    integer expected_time [$], expected_row [$], expected_mode [$], expected_level [$];
    localparam integer EDGES = 1024;
    integer ends_mode [EDGES], ends_value [EDGES];

    task automatic cycle();
        #(PERIOD_PS / 2);
        edges++;
        CLK = 1'b1;
        #(HOLD_PS) noise();
        #(PERIOD_PS - PERIOD_PS / 2 - HOLD_PS) CLK = 1'b0;
    endtask

    task automatic noise();
        REQ    = 1'b0;
        WE     = $random(seed);
        ADDR   = $random(seed);
        WDATA  = $random(seed);
        MARGIN = $random(seed);
    endtask

    // mode 0 write, 1 read, 2 margin read
    task automatic access(input integer mode, input integer row, input integer level = 0);
        REQ    = 1'b1;
        WE     = (mode == 0);
        ADDR   = row[3:0];
        WDATA  = (mode == 0) ? level[1:0] : $random(seed);
        MARGIN = (mode == 2) ? 1'b1 : (mode == 0) ? $random(seed) : 1'b0;
        expected_time.push_back($time + PERIOD_PS / 2);
        expected_row.push_back(row);
        expected_mode.push_back(mode);
        expected_level.push_back(mode == 0 ? level : -1);
        if (mode == 0) memory[row] = level;
        if (mode != 0) begin
            ends_mode[edges + 2]  = mode;
            ends_value[edges + 2] = (mode == 2) ? (memory[row] >= MARGIN_LEVEL) : memory[row];
        end
        cycle();
    endtask

    task automatic idle(input integer cycles);
        noise();
        repeat (cycles) cycle();
    endtask

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    //
    // Checked a quarter period after each rising edge and again just before
    // the next: VALID only at the edge after a read, with RDATA or CMP from
    // that read, and both registers holding otherwise. No output may be
    // unknown.

    integer reads_checked = 0;
    integer last_rdata = 0, last_cmp = 0;

    always @(posedge CLK) begin
        integer edge_number;
        edge_number = edges;
        #(PERIOD_PS / 4) check(edge_number, "after the edge");
        #(PERIOD_PS / 2) check(edge_number, "before the next edge");
    end

    task automatic check(input integer edge_number, input string when);
        bit ended;
        if (RST_N !== 1'b1) return;
        ended = ends_mode[edge_number] != 0;
        if ($isunknown({RDATA, VALID, CMP, sel, go, write_en, margin_en, t})) begin
            $display("error at %0t ps: unknown output", $time);
            errors++;
        end
        if (VALID !== ended) begin
            $display("error at %0t ps, edge %0d (%0s): VALID %b, expected %b", $time, edge_number, when, VALID, ended);
            errors++;
        end
        if (ended && ends_mode[edge_number] == 1) last_rdata = ends_value[edge_number];
        if (ended && ends_mode[edge_number] == 2) last_cmp = ends_value[edge_number];
        if (RDATA !== last_rdata[1:0] || CMP !== last_cmp[0]) begin
            $display("error at %0t ps, edge %0d (%0s): RDATA %b CMP %b, expected %b %b", $time, edge_number, when,
                     RDATA, CMP, last_rdata[1:0], last_cmp[0]);
            errors++;
        end
        if (ended && when == "after the edge") reads_checked++;
    endtask

    // ------------------------------------------------------------------------
    // Program
    // ------------------------------------------------------------------------

    integer mode_a, mode_b, row;

    initial begin
        RST_N = 1'b0;
        foreach (memory[k]) memory[k] = 0;
        foreach (ends_mode[k]) ends_mode[k] = 0;
        noise();

        // reset with the clock running, outputs cleared
        repeat (2) cycle();
        if ({RDATA, VALID, CMP, sel, go, write_en, margin_en, t} !== '0) begin
            $display("error at %0t ps: outputs not cleared in reset", $time);
            errors++;
        end
        RST_N = 1'b1;
        repeat (2) cycle();

        // every row written, then read back to back
        for (integer k = 0; k < 16; k++) access(0, k, (3 * k + 1) % 4);
        for (integer k = 0; k < 16; k++) access(1, k);
        for (integer k = 0; k < 16; k++) access(2, 15 - k);

        // every ordered pair after 0, 1 and 2 idle cycles
        row = 5;
        for (integer gap = 0; gap < 3; gap++)
            for (mode_a = 0; mode_a < 3; mode_a++)
                for (mode_b = 0; mode_b < 3; mode_b++) begin
                    idle(1);
                    access(mode_a, row, (row + gap) % 4);
                    idle(gap);
                    access(mode_b, (row + 3) % 16, (row + gap + 1) % 4);
                    row = (row + 7) % 16;
                end

        // alternating write and read, then a last read
        for (integer k = 0; k < 8; k++) begin
            access(0, (7 * k + 3) % 16, (k + 1) % 4);
            access(1, (7 * k + 3) % 16);
        end
        idle(3);
        if (edges >= EDGES) begin
            $display("error: the program ran %0d edges, the result table holds %0d", edges, EDGES);
            errors++;
        end

        // scoreboard: one access per request, at its edge, in order
        if (column.accesses != expected_time.size()) begin
            $display("error: %0d requests, %0d accesses", expected_time.size(), column.accesses);
            errors++;
        end
        for (integer k = 0; k < expected_time.size() && k < column.accesses; k++) begin
            if (column.served_time[k] < expected_time[k] || column.served_time[k] >= expected_time[k] + 1000) begin
                $display("error: request %0d for the edge at %0d ps served at %0d ps", k, expected_time[k],
                         column.served_time[k]);
                errors++;
            end
            if (column.served_row[k] != expected_row[k] || column.served_mode[k] != expected_mode[k]
                    || column.served_level[k] != expected_level[k]) begin
                $display("error: request %0d (row %0d, mode %0d, level %0d) served as row %0d, mode %0d, level %0d",
                         k, expected_row[k], expected_mode[k], expected_level[k],
                         column.served_row[k], column.served_mode[k], column.served_level[k]);
                errors++;
            end
        end
        errors += column.errors;

        $display("requests = %0d", expected_time.size());
        $display("accesses = %0d", column.accesses);
        $display("reads = %0d", reads_checked);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
