`timescale 1ns / 1ps

// Reset test of menca_seq in Icarus: every output known after power-down and through the wake
module seq_reset;

    localparam realtime PERIOD = 20.0;
    localparam int FIRST_SAMPLE = 44;
    localparam realtime TIME_LIMIT = 2.0e4;

    // One copy is powered down with its clock stopped, the other with its clock running. Both
    // start with every register unknown.
    logic [1:0] clk = 2'b00;
    logic [1:0] pd = 2'b00;
    bit [1:0] clock_on = 2'b00;
    logic [1:0] gain [2];

    logic [1:0] bias_pd, cm_pre, phi1, phi1a, phi2, sample, ready;
    logic [3:0] sin [2];
    logic [3:0] sri [2];

    for (genvar copy = 0; copy < 2; copy++) begin : copies
        menca_seq dut (
            .clk(clk[copy]),
            .pd(pd[copy]),
            .gain(gain[copy]),
            .bias_pd(bias_pd[copy]),
            .cm_pre(cm_pre[copy]),
            .phi1(phi1[copy]),
            .phi1a(phi1a[copy]),
            .phi2(phi2[copy]),
            .sin(sin[copy]),
            .sri(sri[copy]),
            .sample(sample[copy]),
            .ready(ready[copy])
        );

        always #(PERIOD / 2) if (clock_on[copy]) clk[copy] = ~clk[copy];
    end

    int unknown_outputs = 0;
    int failures = 0;

    function automatic string copy_name(input int copy);
        return copy == 0 ? "stopped-clock copy" : "running-clock copy";
    endfunction

    function automatic void check_output(input int copy, input string name,
                                         input logic [3:0] value, input string point);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %s of the %s at %0.3f ns, %s", name, copy_name(copy), $realtime,
                     point);
        end
    endfunction

    function automatic void check_known(input int copy, input string point);
        check_output(copy, "bias_pd", bias_pd[copy], point);
        check_output(copy, "cm_pre", cm_pre[copy], point);
        check_output(copy, "phi1", phi1[copy], point);
        check_output(copy, "phi1a", phi1a[copy], point);
        check_output(copy, "phi2", phi2[copy], point);
        check_output(copy, "sin", sin[copy], point);
        check_output(copy, "sri", sri[copy], point);
        check_output(copy, "sample", sample[copy], point);
        check_output(copy, "ready", ready[copy], point);
    endfunction

    function automatic logic [3:0] enables(input logic [1:0] code);
        case (code)
            2'd0: return 4'b0001;
            2'd1: return 4'b0011;
            2'd2: return 4'b0111;
            default: return 4'b1111;
        endcase
    endfunction

    // wake into the first frames, checked in the middle of every cycle
    task automatic wake(input int copy, input realtime release_delay, input string point);
        bit amplified;

        #(release_delay) pd[copy] = 1'b0;
        amplified = 0;
        for (int edge_number = 1; edge_number <= FIRST_SAMPLE + 50; edge_number++) begin
            @(posedge clk[copy]);
            @(negedge clk[copy]);
            check_known(copy, $sformatf("%s, wake edge %0d", point, edge_number));

            // the first frame takes the code set before the release
            if (!amplified && phi2[copy] === 1'b1) begin
                amplified = 1;
                if (sin[copy] !== enables(gain[copy])) begin
                    failures++;
                    $display("FAIL the %s amplifies its first frame with sin %b at code %0d",
                             copy_name(copy), sin[copy], gain[copy]);
                end
            end
        end

        if (!amplified) begin
            failures++;
            $display("FAIL the %s never amplifies after its %s", copy_name(copy), point);
        end
    endtask

    initial begin
        gain[0] = 2'd3;
        gain[1] = 2'd1;

        // power-down with the clock stopped, and with it running on unknown registers
        #13.1 pd[0] = 1'b1;
        #0.001 check_known(0, "power-down asserted with the clock stopped");
        clock_on[1] = 1'b1;
        #47.3 pd[1] = 1'b1;
        #0.001 check_known(1, "power-down asserted with the clock running");
        repeat (4) begin
            @(negedge clk[1]);
            check_known(0, "power-down, clock stopped");
            check_known(1, "power-down, clock running");
        end

        // release with the clock starting, and with it running and the code changed just before
        fork
            begin
                clock_on[0] = 1'b1;
                wake(0, 3.7, "first wake");
            end
            begin
                #31.9 gain[1] = 2'd2;
                wake(1, 0.9, "first wake");
            end
        join

        // power-down again mid-frame with the clocks running, then the stopped-clock copy stops
        fork
            begin
                @(posedge clk[0]);
                #5.3 pd[0] = 1'b1;
                #0.001 check_known(0, "power-down asserted mid-frame");
                @(negedge clk[0]);
                clock_on[0] = 1'b0;
                #(5 * PERIOD) check_known(0, "power-down, clock stopped again");
                gain[0] = 2'd0;
                clock_on[0] = 1'b1;
                wake(0, 11.3, "second wake");
            end
            begin
                repeat (7) @(posedge clk[1]);
                #12.9 pd[1] = 1'b1;
                #0.001 check_known(1, "power-down asserted mid-frame");
                repeat (3) @(negedge clk[1]);
                check_known(1, "power-down, clock running");
                gain[1] = 2'd3;
                wake(1, 2.3, "second wake");
            end
        join

        report();
    end

    function automatic void report();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    endfunction

    // a copy whose clock never resumes would hold the test forever
    initial begin
        #(TIME_LIMIT);
        failures++;
        $display("FAIL the test did not finish within its time limit");
        report();
    end

endmodule
