// ============================================================================
// tester.sv   self-checking access programs for the column benches
// ============================================================================

`timescale 1ps/1ps

module domgain_tester #(
    parameter         PROGRAM       = "pattern",
    parameter integer PERIOD_PS     = 12000,
    parameter integer START_PS      = 20000,
    parameter integer FIRST_PASS    = 0,
    parameter integer LAST_PASS     = 3,
    parameter integer WBL_HIGH      = 0,
    parameter integer DISTURB_READS = 20,
    parameter integer PRESET        = 0
) (
    output logic       CLK,
    output logic       RST_N,
    output logic       REQ,
    output logic       WE,
    output logic [3:0] ADDR,
    output logic [1:0] WDATA,
    output logic       MARGIN,
    output logic       WBL_HOLD,
    input  logic [1:0] RDATA,
    input  logic       VALID,
    input  logic       CMP
);

    localparam integer RATED_PS          = 12000;
    localparam integer POWER_PS          = 50000;
    localparam integer HOLD_PS           = 30_000_000;
    localparam integer HELD_ROWS         = 8;

    integer period = PERIOD_PS;
    integer memory [16];

    // ------------------------------------------------------------------------
    // Clock and accesses
    // ------------------------------------------------------------------------
    //
    // The program thread rests half a period before a rising CLK edge. An
    // access sets its inputs there, and the next access or idle cycle
    // changes them half a period after the edge. The result of a read is
    // registered at the following rising edge. CLK is high for 30 % of the
    // period: at ff an access ends about 4.8 ns after its edge, and with the
    // falling edge at 5 ns the Icarus bridge dropped CLK events that fell
    // within a few hundred ps of the column's rest edge.

    integer edges = 0;

    task automatic cycle();
        #(period / 2);
        edges++;
        CLK = 1'b1;
        #(period * 3 / 10);
        CLK = 1'b0;
        #(period - period / 2 - period * 3 / 10);
    endtask

    task automatic idle(input integer cycles);
        REQ = 1'b0;
        repeat (cycles) cycle();
    endtask

    // CLK stays low and REQ low until the given time
    task automatic hold_until(input realtime deadline);
        REQ = 1'b0;
        if (deadline > $realtime) #(deadline - $realtime);
    endtask

    task automatic access(input bit write, input integer row, input integer level = 0,
                          input integer bucket = 0, input bit margin = 1'b0);
        REQ    = 1'b1;
        WE     = write;
        ADDR   = row[3:0];
        WDATA  = write ? level[1:0] : 2'b00;
        MARGIN = margin;
        if (write)       memory[row] = level;
        else if (margin) expect_read(row, -1, bucket);
        else             expect_read(row, memory[row], bucket);
        cycle();
    endtask

    task automatic write(input integer row, input integer level);
        access(1'b1, row, level);
    endtask

    task automatic read(input integer row, input integer bucket = 0);
        access(1'b0, row, 0, bucket);
    endtask

    // a margin read returns its compare on CMP, which the tester does not judge
    task automatic margin_read(input integer row);
        access(1'b0, row, 0, 0, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------------
    //
    // A read started at edge n is registered at edge n + 1 and sampled at
    // edge n + 2, just before the registers can move again, which tolerates
    // any delay of the logic and of d_cosim below one period. VALID must be
    // high at exactly those edges. A margin read is queued with level -1, so
    // only its VALID is judged.

    integer due [$], rows [$], levels [$], buckets [$];
    integer seen = 0, errors = 0, errors_30us = 0, errors_60us = 0;
    bit     running = 1'b0;

    // called before the edge that starts the read is counted
    task automatic expect_read(input integer row, input integer level, input integer bucket);
        due.push_back(edges + 3);
        rows.push_back(row);
        levels.push_back(level);
        buckets.push_back(bucket);
    endtask

    task automatic count_error(input integer bucket);
        errors++;
        if (bucket == 30) errors_30us++;
        if (bucket == 60) errors_60us++;
    endtask

    always @(posedge CLK)
        if (running) begin
            integer level;
            while (due.size() > 0 && due[0] < edges) begin
                $display("missing read at %0t ps: row %0d, level %0d written, no VALID", $time, rows[0], levels[0]);
                count_error(buckets[0]);
                drop_read();
            end
            if (due.size() > 0 && due[0] == edges) begin
                level = levels[0];
                seen++;
                if (VALID !== 1'b1) begin
                    $display("missing read at %0t ps: row %0d, level %0d written, VALID %b", $time, rows[0], levels[0], VALID);
                    count_error(buckets[0]);
                end else if (level >= 0 && RDATA !== level[1:0]) begin
                    $display("wrong read at %0t ps: row %0d, level %0d written, %b read", $time, rows[0], level, RDATA);
                    count_error(buckets[0]);
                end
                drop_read();
            end else if (VALID !== 1'b0) begin
                $display("extra VALID at %0t ps: VALID %b with no read due", $time, VALID);
                errors++;
            end
        end

    task automatic drop_read();
        void'(due.pop_front());
        void'(rows.pop_front());
        void'(levels.pop_front());
        void'(buckets.pop_front());
    endtask

    // two more edges bring in the last result, and a read that never came is wrong
    task automatic finish();
        idle(2);
        running = 1'b0;
        while (due.size() > 0) begin
            $display("missing read at %0t ps: row %0d, level %0d written, never checked", $time, rows[0], levels[0]);
            count_error(buckets[0]);
            drop_read();
        end
    endtask

    // ------------------------------------------------------------------------
    // Programs
    // ------------------------------------------------------------------------

    realtime written, start_ns, stop_ns, burst_l3_ns, burst_l1_ns;

    initial begin
        CLK = 1'b0; RST_N = 1'b0; REQ = 1'b0; WE = 1'b0;
        ADDR = 4'd0; WDATA = 2'd0; MARGIN = 1'b0; WBL_HOLD = 1'b0;
        foreach (memory[row]) memory[row] = 0;

        // supply ramp, then reset with the clock running
        #(START_PS);
        repeat (2) cycle();
        RST_N = 1'b1;
        repeat (2) cycle();
        running = 1'b1;

        if (PROGRAM == "pattern") begin
            // pass FIRST_PASS - 1 is written first, so that every write of the
            // run overwrites the level that the whole pattern leaves there
            // With PRESET the bench has already set every node to that level
            if (FIRST_PASS > 0)
                for (integer row = 0; row < 16; row++)
                    if (PRESET != 0) memory[row] = (row + FIRST_PASS - 1) % 4;
                    else             write(row, (row + FIRST_PASS - 1) % 4);
            for (integer pass = FIRST_PASS; pass <= LAST_PASS; pass++) begin
                for (integer row = 0; row < 16; row++) write(row, (row + pass) % 4);
                for (integer row = 0; row < 16; row++) read(row);
            end
            finish();
            $display("errors = %0d", errors);
            $display("reads = %0d", seen);

        end else if (PROGRAM == "retention") begin
            // Rows 0 to 7 hold every level twice, and each read is counted
            // against its hold. WBL_HOLD drops two periods before each burst
            // of reads, with CLK still stopped.
            for (integer row = 0; row < HELD_ROWS; row++) write(row, row % 4);
            written = $realtime + period / 2;
            write(15, 3);
            idle(2);
            WBL_HOLD = (WBL_HIGH != 0);
            hold_until(written + HOLD_PS - period / 2 - 2 * period);
            WBL_HOLD = 1'b0;
            hold_until(written + HOLD_PS - period / 2);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 30);
            idle(2);
            WBL_HOLD = (WBL_HIGH != 0);
            hold_until(written + 2 * HOLD_PS - period / 2 - 2 * period);
            WBL_HOLD = 1'b0;
            hold_until(written + 2 * HOLD_PS - period / 2);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 60);
            finish();
            $display("errors_30us = %0d", errors_30us);
            $display("errors_60us = %0d", errors_60us);

        end else if (PROGRAM == "levels") begin
            for (integer level = 0; level < 4; level++) write(5 * level, level);
            for (integer level = 0; level < 4; level++) read(5 * level);
            finish();
            $display("errors = %0d", errors);

        end else if (PROGRAM == "power") begin
            // eight write and read pairs back to back; the window spans pairs
            // 1 to 7, from half a period before an edge to the same point
            period = POWER_PS;
            idle(1);
            for (integer pair = 0; pair < 8; pair++) begin
                if (pair == 1) start_ns = $realtime / 1000.0;
                write((7 * pair + 3) % 16, (pair + 1) % 4);
                read((7 * pair + 3) % 16);
            end
            stop_ns = $realtime / 1000.0;
            finish();
            $display("meas_start_ns = %0.3f", start_ns);
            $display("meas_stop_ns = %0.3f", stop_ns);
            $display("errors = %0d", errors);

        end else if (PROGRAM == "cycle_read" || PROGRAM == "cycle_write") begin
            // the cycle after the last access under test keeps its period
            period = (PROGRAM == "cycle_write") ? PERIOD_PS : RATED_PS;
            for (integer level = 0; level < 4; level++) write(5 * level, level);
            idle(1);
            period = RATED_PS;
            idle(1);
            period = (PROGRAM == "cycle_read") ? PERIOD_PS : RATED_PS;
            for (integer level = 0; level < 4; level++) read(5 * level);
            finish();
            $display("errors = %0d", errors);

        end else if (PROGRAM == "disturb") begin
            // the row's SN falls a little with every read of a burst
            write(5, 3);
            burst_l3_ns = ($realtime + period / 2) / 1000.0;
            repeat (DISTURB_READS) read(5);
            write(5, 1);
            burst_l1_ns = ($realtime + period / 2) / 1000.0;
            repeat (DISTURB_READS) read(5);
            finish();
            $display("burst_l3_ns = %0.3f", burst_l3_ns);
            $display("burst_l1_ns = %0.3f", burst_l1_ns);
            $display("errors = %0d", errors);

        end else if (PROGRAM == "sequences") begin
            // every ordered pair of write, read and margin read back to back,
            // then each alone from idle; reads go to the row written last
            write(3, 1);  read(3);  read(3);  write(7, 2); write(9, 3);
            margin_read(9); write(4, 0); margin_read(4); margin_read(4);
            read(4); margin_read(4); read(4);
            idle(1); write(12, 2); idle(1); read(12); idle(1); margin_read(12);
            idle(2); write(1, 3); idle(2); read(1); idle(2); margin_read(1);
            finish();
            $display("errors = %0d", errors);
            $display("reads = %0d", seen);

        end else begin
            $display("tester: unknown program %0s", PROGRAM);
            $display("errors = 1");
        end
        $finish;
    end

endmodule
