`timescale 1ns / 1ps

// Every input of the test counter starts unknown. Each sample prints the outputs, whose unknown bits logic.py counts.
module logic_reset;

    logic clk, rst_n, test, outp;
    logic [4:0] trim;
    wire [6:0] ones;
    wire done;
    logic [7:0] pattern = 8'ha5;

    lilvane_counter counter (.*);

    task automatic sample(input string step);
        $display("sample %s ones=%b done=%b", step, ones, done);
    endtask

    // One period from a rising edge, sampled 5 ns after the falling edge that the counter acts on
    task automatic period(input string step, input logic decide);
        clk = 1;
        if (decide) begin
            #4 outp = pattern[0];
            pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            #6 clk = 0;
        end else
            #10 clk = 0;
        #5 sample(step);
        #5;
    endtask

    initial begin
        // Every input unknown
        #10;

        // Reset with the clock and the data unknown. The gates' unit delays need a few nanoseconds to clear done.
        rst_n = 0;
        #5 sample("reset_asserted");
        repeat (3) period("reset_unknown_data", 0);

        // Defined inputs in reset
        test = 1;
        trim = 5'd21;
        outp = 0;
        #10;
        repeat (2) period("reset_defined_inputs", 1);

        // Release in the high phase, away from the falling edge
        clk = 1;
        #5 rst_n = 1;
        #5 clk = 0;
        #5 sample("release");
        #5;

        // Count until done has risen and held
        repeat (70) period("counting", 1);

        // Code change, then test low
        trim = 5'd3;
        repeat (4) period("code_changed", 1);
        test = 0;
        repeat (3) period("test_low", 1);

        $display("finished");
        $finish;
    end

endmodule
