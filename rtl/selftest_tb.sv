`timescale 1ns/1ps

// Self-checking testbench of the self-test logic, with a behavioural clamp on trig_sense
module selftest_tb;

    localparam real PERIOD_NS  = 20.0;
    localparam real HOLDOFF_NS = 15000 * PERIOD_NS;

    logic clk = 1'b0;
    logic clk_on = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic trig_sense = 1'b0;
    logic shift = 1'b0;
    logic kick, busy, done, pass, sdo;

    int  failures = 0;
    int  kicks = 0;
    real last_kick_ns = -1.0e9;
    real kick_rise_ns;
    real min_interval_ns = 1.0e12;

    selftest dut (
        .clk(clk), .rst_n(rst_n), .start(start), .trig_sense(trig_sense),
        .kick(kick), .busy(busy), .done(done), .pass(pass), .shift(shift), .sdo(sdo)
    );

    always begin
        #(PERIOD_NS / 2);
        clk = clk_on ? !clk : 1'b0;
    end

    // clamp model
    // on_time_ns < 0 holds the sense high for good, 0 never raises it
    real on_time_ns = 0.0;
    real sense_delay_ns = 37.3;

    always @(posedge kick) begin
        if (on_time_ns != 0.0) begin
            #(sense_delay_ns);
            trig_sense = 1'b1;
            if (on_time_ns > 0.0) begin
                #(on_time_ns);
                trig_sense = 1'b0;
            end
        end
    end

    // kick monitor
    always @(posedge kick) begin
        kicks = kicks + 1;
        kick_rise_ns = $realtime;
        if ($realtime - last_kick_ns < min_interval_ns)
            min_interval_ns = $realtime - last_kick_ns;
        last_kick_ns = $realtime;
        #1;
        check(busy, "busy with the kick");
    end

    always @(negedge kick) begin
        if (rst_n && ($realtime - kick_rise_ns - 10 * PERIOD_NS > 0.01
                      || $realtime - kick_rise_ns - 10 * PERIOD_NS < -0.01)) begin
            $display("  kick lasted %0.1f ns", $realtime - kick_rise_ns);
            check(0, "kick width");
        end
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic pulse_start();
        start = 1'b0;
        #103.7 start = 1'b1;
        #150 start = 1'b0;
    endtask

    task automatic wait_holdoff();
        while ($realtime < last_kick_ns + HOLDOFF_NS + 100.0)
            #100;
    endtask

    // read the nine result bits
    task automatic read_result(output logic [8:0] bits);
        @(negedge clk);
        bits[8] = sdo;
        shift = 1'b1;
        for (int i = 7; i >= 0; i--) begin
            @(negedge clk);
            bits[i] = sdo;
        end
        shift = 1'b0;
    endtask

    task automatic run(input real on_ns, input int expect_count, input bit expect_pass, input string name);
        logic [8:0] bits;
        int kicks_before;

        wait_holdoff();
        on_time_ns = on_ns;
        kicks_before = kicks;
        pulse_start();
        for (int waited = 0; waited < 20000 && !(kicks > kicks_before && done); waited += 10)
            #10;
        check(done, {name, ": done"});
        #1;
        check(kicks == kicks_before + 1, {name, ": one kick"});
        check(!busy, {name, ": busy after done"});
        check(pass == expect_pass, {name, ": pass"});
        read_result(bits);
        if (bits !== {expect_pass, 8'(expect_count)}) begin
            $display("  %s: read pass %b count %0d, expected %b %0d", name, bits[8], bits[7:0],
                     expect_pass, expect_count);
            check(0, {name, ": result"});
        end
        trig_sense = 1'b0;
    endtask

    initial begin
        #20ms;
        $fatal(1, "selftest_tb: time-out");
    end

    initial begin
        logic [8:0] bits;
        int kicks_before;

        // reset with no clock
        #1 rst_n = 1'b0;
        #100;
        check({kick, busy, done, pass, sdo} === 5'b0, "outputs under reset with no clock");

        #13.1 rst_n = 1'b1;
        clk_on = 1'b1;
        #200;

        // window edges and outside
        run(900.0,  45,  1'b0, "0.90 us");
        run(1000.0, 50,  1'b0, "1.00 us");
        run(1080.0, 54,  1'b0, "1.08 us");
        run(1100.0, 55,  1'b1, "1.10 us");
        run(2000.0, 100, 1'b1, "2.00 us");
        run(2960.0, 148, 1'b1, "2.96 us");
        run(2980.0, 149, 1'b0, "2.98 us");
        run(3100.0, 155, 1'b0, "3.10 us");

        // dead part and stuck sense
        run(0.0,  0,   1'b0, "no sense");
        run(-1.0, 255, 1'b0, "stuck sense");

        // Rises 6 us late and stays high until the time-out at 8.2 us, so the count lands in the window.
        sense_delay_ns = 6037.3;
        run(-1.0, 107, 1'b0, "late stuck sense");
        sense_delay_ns = 37.3;

        // start during the hold-off
        kicks_before = kicks;
        #(50000);
        pulse_start();
        #(100000);
        pulse_start();
        check(!busy && done, "hold-off: state kept");
        #(HOLDOFF_NS);
        check(kicks == kicks_before, "hold-off: start ignored");

        // start held high
        on_time_ns = 1500.0;
        kicks_before = kicks;
        #3.7 start = 1'b1;
        #(3 * HOLDOFF_NS);
        start = 1'b0;
        check(kicks == kicks_before + 1, "held start: one test");
        check(done && pass, "held start: pass");

        // refused just before the hold-off ends, accepted just after
        run(1500.0, 75, 1'b1, "1.50 us");
        kicks_before = kicks;
        while ($realtime < last_kick_ns + HOLDOFF_NS - 350.0)
            #10;
        pulse_start();
        while ($realtime < last_kick_ns + HOLDOFF_NS - 80.0)
            #10;
        check(kicks == kicks_before, "start just before the end of the hold-off");
        pulse_start();
        #(20000);
        check(kicks == kicks_before + 1, "start just after the hold-off");
        check(min_interval_ns >= HOLDOFF_NS, "kick interval below the hold-off");
        read_result(bits);
        check(bits === {1'b1, 8'd75}, "result after the hold-off");

        // reset while kicking, then the clock stops
        wait_holdoff();
        on_time_ns = 2000.0;
        pulse_start();
        #20;
        check(kick, "kick before the reset");
        clk_on = 1'b0;
        #30;
        rst_n = 1'b0;
        #1;
        check({kick, busy, done, pass, sdo} === 5'b0, "reset with the clock stopped");
        #500;
        check(kick === 1'b0, "kick after reset");

        $display("selftest_tb: %0d kicks, %0d failures", kicks, failures);
        if (failures != 0)
            $fatal(1, "selftest_tb failed");
        $finish;
    end

endmodule
