`timescale 1ns / 1ps

// The test counter counts the comparator's ones over 64 decisions for each trim code that the tester sets.
// It samples outp on the falling edge of clk, when the decision of the rising edge has settled.
// After reset, after a rise of test or after any change of trim, it skips two decisions while the trim current settles.
// It then counts the next 64, raises done and holds ones until trim changes or test falls.
module lilvane_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [4:0] trim,
    input  logic       outp,
    output logic [6:0] ones,
    output logic       done
);

    localparam int SKIPPED = 2;
    localparam int COUNTED = 64;
    localparam int LAST = SKIPPED + COUNTED - 1;

    // Decisions seen since the last restart, held at LAST + 1
    logic [6:0] decisions;
    logic [4:0] trim_seen;

    // The edge that sees a new code is the first skipped decision.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            trim_seen <= '0;
            ones <= '0;
        end else if (!test) begin
            decisions <= '0;
            trim_seen <= trim;
            ones <= '0;
        end else if (trim != trim_seen) begin
            decisions <= 7'd1;
            trim_seen <= trim;
            ones <= '0;
        end else if (decisions <= 7'(LAST)) begin
            decisions <= decisions + 7'd1;
            if (decisions >= 7'(SKIPPED) && outp)
                ones <= ones + 7'd1;
        end
    end

    // Done comes straight from a flop, since a decode of the count reached the tester's strobe too late at 100 MHz. It
    // is high after the edge that leaves the count held at LAST + 1.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            done <= 1'b0;
        else
            done <= test && trim == trim_seen && decisions >= 7'(LAST);
    end

endmodule
