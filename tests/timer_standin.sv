// ============================================================================
// timer_standin.sv   behavioural access timer for the logic tests
// ============================================================================

`timescale 1ps/1ps

// One access per rising go edge: rest low for the access, the result latches
// cleared at step 3 of a read and set by its compares, the level of a write
// decoded from t. Every access is logged, and a control that moves while the
// column is busy counts as an error. Reads of WRONG_ROW return bit 0 inverted.
module timer_standin #(
    parameter integer ACCESS_PS     = 7500,
    parameter integer REST_DELAY_PS = 300,
    parameter integer CLEAR_PS      = 2000,
    parameter integer COMPARE1_PS   = 3500,
    parameter integer COMPARE2_PS   = 5500,
    parameter integer MARGIN_LEVEL  = 1,
    parameter integer WRONG_ROW     = -1
) (
    input  logic [15:0] sel,
    input  logic        go,
    input  logic        write_en,
    input  logic        margin_en,
    input  logic [3:1]  t,
    output logic        rest,
    output logic        bit1,
    output logic        bit0
);

    integer errors = 0, accesses = 0;
    integer cells [16];
    integer served_time [$], served_row [$], served_mode [$], served_level [$];

    initial begin
        rest = 1'b1;
        bit1 = 1'b0;
        bit0 = 1'b0;
        foreach (cells[k]) cells[k] = 0;
    end

    function automatic integer row_of(input logic [15:0] lines);
        integer found = -1;
        for (integer row = 0; row < 16; row++)
            if (lines[row] === 1'b1) found = (found == -1) ? row : -2;
        for (integer row = 0; row < 16; row++)
            if (lines[row] !== 1'b0 && lines[row] !== 1'b1) found = -2;
        return found;
    endfunction

    always @(posedge go) begin
        integer row, mode, level;
        row = row_of(sel);
        mode = (write_en === 1'b1) ? 0 : (margin_en === 1'b1) ? 2 : 1;
        level = -1;
        if (rest !== 1'b1) begin
            $display("error at %0t ps: go rose while the column was busy", $time);
            errors++;
        end
        if (row < 0) begin
            $display("error at %0t ps: sel %b is not one-hot at go", $time, sel);
            errors++;
        end
        if (write_en === 1'b1 && margin_en !== 1'b0) begin
            $display("error at %0t ps: margin_en high in a write", $time);
            errors++;
        end
        if (mode == 0) begin
            case (t)
                3'b000:  level = 0;
                3'b001:  level = 1;
                3'b011:  level = 2;
                3'b111:  level = 3;
                default: begin
                    $display("error at %0t ps: t = %b is not a thermometer code", $time, t);
                    errors++;
                end
            endcase
        end
        served_time.push_back($time);
        served_row.push_back(row);
        served_mode.push_back(mode);
        served_level.push_back(level);
        accesses++;
        fork
            run_access(row, mode, level);
        join_none
    end

    task automatic run_access(input integer row, input integer mode, input integer level);
        integer stored;
        #(REST_DELAY_PS) rest = 1'b0;
        if (mode == 0) begin
            #(ACCESS_PS - REST_DELAY_PS);
            if (row >= 0) cells[row] = level;
        end else begin
            stored = (row >= 0) ? cells[row] : 0;
            #(CLEAR_PS - REST_DELAY_PS);
            bit1 = 1'b0;
            bit0 = 1'b0;
            #(COMPARE1_PS - CLEAR_PS);
            bit1 = (mode == 2) ? (stored >= MARGIN_LEVEL) : stored[1];
            #(COMPARE2_PS - COMPARE1_PS);
            if (mode == 1) bit0 = stored[0] ^ (row == WRONG_ROW);
            #(ACCESS_PS - COMPARE2_PS);
        end
        rest = 1'b1;
    endtask

    // the controls must hold still while the column is busy
    always @(sel, write_en, margin_en, t)
        if (rest === 1'b0) begin
            $display("error at %0t ps: a column control moved while rest was low", $time);
            errors++;
        end

endmodule
