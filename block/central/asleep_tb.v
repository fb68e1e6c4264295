// block/central: the routed netlist asleep at the standby vector, then awake against the reference
`timescale 1ns / 1ps

module asleep_tb;
    reg  [7:0] A;
    reg        CI;
    reg  [7:0] REQ;
    reg        SLEEP;
    wire [7:0] S, GNT, S_ref, GNT_ref;
    wire       CO, ANY, CO_ref, ANY_ref;
    reg  [7:0] vector_a, vector_req;
    reg        vector_ci;
    integer    phase;
    integer    mismatches;
    integer    step;
    integer    seed;

    central dut (.A(A), .CI(CI), .REQ(REQ), .SLEEP(SLEEP), .S(S), .CO(CO), .GNT(GNT), .ANY(ANY));
    central_ref reference (.A(A), .CI(CI), .REQ(REQ), .SLEEP(SLEEP), .S(S_ref), .CO(CO_ref), .GNT(GNT_ref), .ANY(ANY_ref));

    // compare the outputs awake
    task compare;
        begin
            if ({S, CO, GNT, ANY} !== {S_ref, CO_ref, GNT_ref, ANY_ref}) begin
                $display("asleep_tb: awake at A=%b CI=%b REQ=%b: S=%b CO=%b GNT=%b ANY=%b, the reference gives S=%b CO=%b GNT=%b ANY=%b",
                         A, CI, REQ, S, CO, GNT, ANY, S_ref, CO_ref, GNT_ref, ANY_ref);
                mismatches = mismatches + 1;
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("A=%b", vector_a) || !$value$plusargs("CI=%b", vector_ci) ||
            !$value$plusargs("REQ=%b", vector_req)) begin
            $display("asleep_tb: error: +A, +CI and +REQ must give the standby vector");
            $finish;
        end
        // %t prints in the simulation's precision unless told otherwise
        $timeformat(-9, 0, " ns", 0);
        $dumpfile("asleep.vcd");
        $dumpvars(0, asleep_tb.dut);
        mismatches = 0;

        // awake, inputs moving
        phase = 0;
        SLEEP = 0;
        A = 8'h5a; CI = 1; REQ = 8'ha4;
        #20 compare;

        // set the vector, then raise SLEEP
        phase = 1;
        A = vector_a; CI = vector_ci; REQ = vector_req;
        #20 compare;
        $display("asleep_tb: %0t: SLEEP rises at A=%b CI=%b REQ=%b", $time, A, CI, REQ);
        phase = 2;
        SLEEP = 1;
        #100;

        // lower SLEEP, then move the inputs
        $display("asleep_tb: %0t: SLEEP falls", $time);
        SLEEP = 0;
        phase = 3;
        #20 compare;
        seed = 1;
        for (step = 0; step < 64; step = step + 1) begin
            A = $random(seed); CI = step[0]; REQ = $random(seed);
            #20 compare;
        end
        $display("asleep_tb: awake mismatches %0d", mismatches);
        $display("asleep_tb: end");
        $finish;
    end
endmodule
