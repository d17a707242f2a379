`timescale 1ns/1ps

// Reset test of the self-test logic, which counts the output bits ever seen at X or Z
module selftest_reset_tb;

    localparam int OUTPUTS = 5;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic trig_sense = 1'b0;
    logic shift = 1'b0;
    logic kick, busy, done, pass, sdo;

    wire  [OUTPUTS-1:0] outputs = {kick, busy, done, pass, sdo};
    logic [OUTPUTS-1:0] unknown = '0;
    bit                 checking = 1'b0;

    selftest dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trig_sense(trig_sense),
        .kick(kick), .busy(busy), .done(done), .pass(pass), .shift(shift), .sdo(sdo)
    );

    // output monitor
    // Sampled every nanosecond, half-way between the clock's 10 ns edges.
    initial begin
        #1.5;
        forever begin
            if (checking)
                for (int i = 0; i < OUTPUTS; i++)
                    if ($isunknown(outputs[i]))
                        unknown[i] = 1'b1;
            #1;
        end
    end

    task automatic cycles(input int count);
        repeat (count) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
    endtask

    initial begin
        // reset from power-up, clock absent
        #1 rst_n = 1'b0;
        checking = 1'b1;
        #200;
        {start, trig_sense, shift} = 3'b111;
        #200;
        {start, trig_sense, shift} = 3'b000;
        #200;

        // clock pin left floating
        clk = 1'bz;
        #100;
        {start, trig_sense, shift} = 3'b101;
        #100;
        clk = 1'b0;
        {start, trig_sense, shift} = 3'b000;
        #100;

        // clock running under reset
        cycles(10);
        {start, trig_sense, shift} = 3'b111;
        cycles(10);
        {start, trig_sense, shift} = 3'b000;
        cycles(5);

        // release, idle inputs
        #3.3 rst_n = 1'b1;
        cycles(100);

        // one test with a 1.5 us sense pulse, then read out
        start = 1'b1;
        cycles(5);
        trig_sense = 1'b1;
        cycles(75);
        trig_sense = 1'b0;
        cycles(400);
        start = 1'b0;
        shift = 1'b1;
        cycles(12);
        shift = 1'b0;
        cycles(50);

        // a refused start, then reset again with the clock stopped
        start = 1'b1;
        cycles(20);
        start = 1'b0;
        cycles(20);
        #7 rst_n = 1'b0;
        #200;

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
