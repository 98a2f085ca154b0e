// ============================================================================
// tester.sv   self-checking access programs for the column benches
// ============================================================================

`timescale 1ps/1ps

module domgain_tester #(
    parameter         PROGRAM   = "pattern",
    parameter integer PERIOD_PS = 4000,
    parameter integer START_PS  = 20000
) (
    output logic       CLK,
    output logic       RST_N,
    output logic       REQ,
    output logic       WE,
    output logic [3:0] ADDR,
    output logic [1:0] WDATA,
    output logic       MARGIN,
    input  logic [1:0] RDATA,
    input  logic       VALID,
    input  logic       CMP
);

    localparam integer SAFE_PS  = 4000;
    localparam integer POWER_PS = 16667;
    localparam integer HOLD_PS  = 30_000_000;
    localparam integer HELD_ROWS = 8;
    localparam integer LEVEL_SWAP_CYCLES = 5;

    integer period = SAFE_PS;
    integer memory [16];

    // ------------------------------------------------------------------------
    // Clock and accesses
    // ------------------------------------------------------------------------
    //
    // The program thread rests just after a falling CLK edge. An access sets
    // its inputs there, half a period before the edge that starts it, and
    // keeps them until the falling edge that opens its phase 5.

    task automatic cycle();
        #(period - period / 2);
        CLK = 1'b1;
        #(period / 2);
        CLK = 1'b0;
    endtask

    task automatic idle(input integer cycles);
        REQ = 1'b0;
        repeat (cycles) cycle();
    endtask

    task automatic hold_until(input realtime deadline);
        REQ = 1'b0;
        if (deadline > $realtime) #(deadline - $realtime);
    endtask

    // a stall keeps CLK low in phase 1 until the given time
    task automatic access(input bit write, input integer row, input integer level,
                          input integer bucket = 0, input realtime stall = 0, input bit margin = 1'b0);
        REQ    = 1'b1;
        WE     = write;
        ADDR   = row[3:0];
        WDATA  = write ? level[1:0] : 2'b00;
        MARGIN = margin;
        if (write)       memory[row] = level;
        else if (margin) expect_read(-1, bucket);
        else             expect_read(memory[row], bucket);
        cycle();
        REQ = 1'b0;
        if (stall > $realtime) #(stall - $realtime);
        cycle();
        cycle();
    endtask

    task automatic write(input integer row, input integer level, input realtime stall = 0);
        access(1'b1, row, level, 0, stall);
    endtask

    task automatic read(input integer row, input integer bucket = 0);
        access(1'b0, row, 0, bucket);
    endtask

    // a margin read returns its compare on CMP, which the tester does not judge
    task automatic margin_read(input integer row);
        access(1'b0, row, 0, 0, 0, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // Checking
    // ------------------------------------------------------------------------
    //
    // Every read must come back once with VALID, which is sampled at the
    // rising CLK edge that ends the cycle after the read. Sampling there
    // tolerates any delay of the logic and of d_cosim below one period. A
    // margin read is queued with level -1 and only counted.

    integer expected [$];
    integer buckets  [$];
    integer seen = 0, errors = 0, errors_30us = 0, errors_60us = 0;
    bit     running = 1'b0;

    task automatic expect_read(input integer level, input integer bucket);
        expected.push_back(level);
        buckets.push_back(bucket);
    endtask

    always @(posedge CLK)
        if (running && VALID === 1'b1) begin
            integer level, bucket;
            seen++;
            if (expected.size() == 0) begin
                errors++;
            end else begin
                level  = expected.pop_front();
                bucket = buckets.pop_front();
                if (level >= 0 && RDATA !== level[1:0]) begin
                    $display("wrong read %0d at %0t ps: level %0d written, %b read", seen, $time, level, RDATA);
                    errors++;
                    if (bucket == 30) errors_30us++;
                    if (bucket == 60) errors_60us++;
                end
            end
        end

    // a read that never returned counts as wrong
    task automatic finish();
        idle(2);
        running = 1'b0;
        while (buckets.size() > 0) begin
            errors++;
            if (buckets[0] == 30) errors_30us++;
            if (buckets[0] == 60) errors_60us++;
            void'(buckets.pop_front());
            void'(expected.pop_front());
        end
    endtask

    // ------------------------------------------------------------------------
    // Programs
    // ------------------------------------------------------------------------

    realtime start_ns, stop_ns, written;

    initial begin
        CLK = 1'b0; RST_N = 1'b0; REQ = 1'b0; WE = 1'b0;
        ADDR = 4'd0; WDATA = 2'd0; MARGIN = 1'b0;
        foreach (memory[row]) memory[row] = 0;

        // supply ramp, then reset with the clock running
        #(START_PS);
        repeat (2) cycle();
        RST_N = 1'b1;
        repeat (2) cycle();
        running = 1'b1;

        if (PROGRAM == "pattern") begin
            for (integer pass = 0; pass < 4; pass++) begin
                for (integer row = 0; row < 16; row++) write(row, (row + pass) % 4);
                for (integer row = 0; row < 16; row++) read(row);
            end
            finish();
            $display("errors = %0d", errors);
            $display("reads = %0d", seen);

        end else if (PROGRAM == "retention") begin
            // Rows 0 to 7 hold every level twice; each read after a hold is
            // counted against the hold's length. WBL at 0 V in the first two
            // holds, with CLK stopped low and REQ low.
            for (integer row = 0; row < HELD_ROWS; row++) write(row, row % 4);
            write(15, 3);
            idle(1);
            written = $realtime;
            hold_until(written + HOLD_PS);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 30);
            idle(1);
            hold_until(written + 2 * HOLD_PS);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 60);
            idle(1);

            // WBL at VDD: a write of L3 to row 15 is stalled in phase 1
            for (integer row = 0; row < HELD_ROWS; row++) write(row, row % 4);
            written = $realtime;
            write(15, 3, written + HOLD_PS);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 30);
            write(15, 3, written + 2 * HOLD_PS);
            for (integer row = 0; row < HELD_ROWS; row++) read(row, 60);
            finish();
            $display("errors_30us = %0d", errors_30us);
            $display("errors_60us = %0d", errors_60us);

        end else if (PROGRAM == "levels") begin
            // the second pass of reads is made with the other columns at L0
            for (integer level = 0; level < 4; level++) write(5 * level, level);
            for (integer level = 0; level < 4; level++) read(5 * level);
            idle(LEVEL_SWAP_CYCLES);
            for (integer level = 0; level < 4; level++) read(5 * level);
            finish();
            $display("errors = %0d", errors);

        end else if (PROGRAM == "power") begin
            // eight write and read pairs, back to back; the window spans pairs 1 to 7
            period = POWER_PS;
            idle(1);
            for (integer pair = 0; pair < 8; pair++) begin
                if (pair == 1) start_ns = ($realtime + period - period / 2) / 1000.0;
                write((7 * pair + 3) % 16, (pair + 1) % 4);
                read((7 * pair + 3) % 16);
            end
            stop_ns = ($realtime + period - period / 2) / 1000.0;
            finish();
            $display("meas_start_ns = %0.3f", start_ns);
            $display("meas_stop_ns = %0.3f", stop_ns);
            $display("errors = %0d", errors);

        end else if (PROGRAM == "cycle_read" || PROGRAM == "cycle_write") begin
            if (PROGRAM == "cycle_write") period = PERIOD_PS;
            for (integer level = 0; level < 4; level++) write(5 * level, level);
            idle(2);
            period = (PROGRAM == "cycle_read") ? PERIOD_PS : SAFE_PS;
            for (integer level = 0; level < 4; level++) read(5 * level);
            finish();
            $display("errors = %0d", errors);

        end else if (PROGRAM == "sequences") begin
            // every ordered pair of write, read and margin read back to back,
            // then each alone from idle; reads go to the row written last
            write(3, 1);  read(3);  read(3);  write(7, 2); write(9, 3);
            margin_read(9); write(4, 0); margin_read(4); margin_read(4);
            read(4); margin_read(4); read(4);
            idle(1); write(12, 2); idle(1); read(12); idle(1); margin_read(12);
            idle(1); write(1, 3); idle(2); read(1);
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
