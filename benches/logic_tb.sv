//------------------------------------------------------------------------------
// logic_tb.sv  Self-checking bench of the control register (rtl/ctrl.sv)
//------------------------------------------------------------------------------
// The bench drives the 3-wire port as a host would and predicts the outputs
// from what it sent, frame by frame: a frame of eight or more rising edges
// sets en and div_rst from bits 0 and 1 of its first eight bits (MSB first),
// taken at the eighth edge; a shorter frame, edges with sen low and edges
// during reset change nothing; reset gives en = 0, div_rst = 1. It compares
// both outputs with that prediction after every edge, every frame and every
// reset step, and counts the misses.
// Reset test: from the first reset on, a free-running 100 MHz sampler checks
// every output bit for x or z, whether sclk runs or not, and counts them.
// Prints "failures = N" and "reset_unknowns = N"; a run with fewer than 1000
// checks or 100 samples (the full run makes about 6200 and 16600) stops with
// $fatal (non-zero exit) instead, as does one still running at 2 ms.
`timescale 1ns/1ps

module logic_tb;

    localparam real T = 10.0;          // sclk period at its 100 MHz maximum, ns
    localparam int  N_RANDOM = 400;    // seeded random frames

    logic rst_n, sclk, sdata, sen;
    wire  en, div_rst;

    ctrl dut (.rst_n(rst_n), .sclk(sclk), .sdata(sdata), .sen(sen),
              .en(en), .div_rst(div_rst));

    // predicted outputs
    logic en_exp, div_rst_exp;

    int failures       = 0;
    int reset_unknowns = 0;
    int checks         = 0;
    int samples        = 0;
    bit sampling       = 0;

    int unsigned seed = 32'h5EED_C7A1;  // fixed: every run draws the same words
    function automatic int unsigned rnd();
        return $urandom(seed);
    endfunction

    //--------------------------------------------------------------------------
    // Prediction and comparison
    function automatic void predict_reset();
        en_exp      = 1'b0;
        div_rst_exp = 1'b1;
    endfunction

    function automatic void predict_word(input logic [7:0] w);
        en_exp      = w[0];
        div_rst_exp = w[1];
    endfunction

    task automatic check(input string what);
        checks++;
        if (en !== en_exp || div_rst !== div_rst_exp) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0t ps: en %b div_rst %b, expected %b %b",
                         what, $time, en, div_rst, en_exp, div_rst_exp);
        end
    endtask

    // Reset test: every output bit at every 100 MHz cycle after the first reset.
    initial forever begin
        #(T);
        if (sampling) begin
            samples++;
            if ($isunknown(en))      reset_unknowns++;
            if ($isunknown(div_rst)) reset_unknowns++;
        end
    end

    //--------------------------------------------------------------------------
    // Port driving. sclk idles low; sdata changes half a period before the
    // rising edge that samples it; sen rises and falls with sclk low.

    // One rising edge with sdata = b, then sclk low again.
    task automatic edge_(input logic b, input real half = T / 2);
        sdata = b;
        #(half);
        sclk = 1'b1;
        #(half);
        sclk = 1'b0;
    endtask

    // A frame of `edges` rising edges carrying w MSB first; bits past the
    // eighth are random. sclk at 100 MHz, or slower for a longer half period,
    // and with pauses set it stops at random inside the frame. Checks after
    // every edge and after sen falls.
    task automatic frame(input logic [7:0] w, input int edges,
                         input bit pauses = 0, input real half = T / 2);
        sen = 1'b1;
        for (int i = 0; i < edges; i++) begin
            if (pauses && rnd() % 4 == 0)
                #(T * (1 + rnd() % 20));       // sclk stops inside the frame
            edge_(i < 8 ? w[7 - i] : logic'(rnd() & 1), half);
            if (i == 7) predict_word(w);      // the eighth edge takes the word
            check($sformatf("frame %02h edge %0d of %0d", w, i + 1, edges));
        end
        sdata = logic'(rnd() & 1);
        #(half);
        sen = 1'b0;
        #(half);
        check($sformatf("frame %02h after sen fell, %0d edges", w, edges));
    endtask

    // sclk running with sen low: nothing may change.
    task automatic idle_edges(input int n);
        for (int i = 0; i < n; i++) begin
            edge_(logic'(rnd() & 1));
            check("edge with sen low");
        end
    endtask

    // sclk stopped, sen low.
    task automatic stopped(input real ns);
        sdata = logic'(rnd() & 1);
        #(ns);
        check("sclk stopped");
    endtask

    task automatic reset_pulse();
        #(T / 2);
        rst_n = 1'b0;
        #(1);
        predict_reset();
        check("rst_n low");
        #(T);
        rst_n = 1'b1;
        #(T / 2);
        check("rst_n released");
    endtask

    //--------------------------------------------------------------------------
    // directed words: each bit pattern of en and div_rst, all ones, the
    // alternating patterns, and words whose MSB and LSB differ
    logic [7:0] directed [18] = '{8'h00, 8'h01, 8'h02, 8'h03, 8'h00, 8'h03,
                                  8'h01, 8'hFF, 8'h00, 8'hA5, 8'h5A, 8'hFE,
                                  8'hFD, 8'h80, 8'h7F, 8'h02, 8'h40, 8'hC3};

    initial begin : run
        logic [7:0] w;

        sclk = 1'b0; sdata = 1'b0; sen = 1'b0; rst_n = 1'b1;
        #(T);
        // first reset: outputs are known from here on
        rst_n = 1'b0;
        #(1);
        sampling = 1;
        predict_reset();
        check("first reset");
        #(3 * T);
        rst_n = 1'b1;
        #(T);
        check("after first reset");

        // directed words, sclk stopped between writes
        foreach (directed[k]) begin
            frame(directed[k], 8);
            stopped(20 + 17 * k);
        end

        // frames cut short at every length 0..7, with the outputs at each
        // state; each is followed by sclk stopped, then a full frame
        for (int len = 0; len <= 7; len++) begin
            for (int base = 0; base < 4; base++) begin
                w = 8'(base);                   // outputs en, div_rst = base
                frame(w, 8);
                stopped(30);
                frame(~w, len);                 // would flip both bits if taken
                stopped(50 + 10 * len);
                frame(8'(rnd()), len);
                stopped(25);
                frame(8'(base ^ 3), 8);         // the counter starts afresh
                stopped(15);
            end
        end

        // edges after the eighth in the same frame change nothing
        for (int extra = 1; extra <= 9; extra++) begin
            w = 8'(rnd());
            frame(w, 8 + extra);
            stopped(40);
        end

        // back-to-back frames: sen low for one period, sclk running
        for (int k = 0; k < 40; k++) begin
            frame(8'(rnd()), 8);
            idle_edges(1 + k % 3);
        end
        // back-to-back with sen low for half a period only, no idle edge
        for (int k = 0; k < 20; k++)
            frame(8'(rnd()), 8);

        // reset in mid-frame, with sclk stopped
        for (int k = 0; k <= 9; k++) begin
            frame(8'(rnd() | 8'h01), 8);          // en = 1 before the reset
            // k edges of a new frame, then reset with sen still high
            sen = 1'b1;
            w = 8'(rnd());
            for (int i = 0; i < k; i++) begin
                edge_(i < 8 ? w[7 - i] : 1'b1);
                if (i == 7) predict_word(w);
                check("edge before mid-frame reset");
            end
            #(T / 2);
            rst_n = 1'b0;
            #(1);
            predict_reset();
            check("mid-frame reset");
            // edges during reset take nothing
            for (int i = 0; i < 8; i++) begin
                edge_(i == 7 ? 1'b1 : 1'b0);   // 0x01 would set en
                check("edge during reset");
            end
            #(T);
            rst_n = 1'b1;
            #(T / 2);
            check("reset released in frame");
            if (k % 2) begin
                // sen still high: the frame starts again after the release
                w = 8'(rnd());
                for (int i = 0; i < 8; i++) begin
                    edge_(w[7 - i]);
                    if (i == 7) predict_word(w);
                    check("frame continued after reset");
                end
                #(T / 2);
                sen = 1'b0;
                #(T / 2);
                check("after frame continued after reset");
            end else begin
                sen = 1'b0;
                #(T);
                check("sen low after reset");
                frame(8'(rnd()), 8);
            end
            stopped(60);
        end

        // seeded random words: random lengths, idle edges, pauses, resets
        for (int k = 0; k < N_RANDOM; k++) begin
            int r, edges;
            r = rnd() % 16;
            edges = (r < 10) ? 8 : (r < 13) ? rnd() % 8 : 9 + rnd() % 8;
            frame(8'(rnd()), edges, rnd() % 3 == 0,
                  (rnd() % 2) ? T / 2 : T / 2 + real'(rnd() % 40));
            case (rnd() % 4)
                0: stopped(5 + rnd() % 200);
                1: idle_edges(1 + rnd() % 4);
                2: ;                             // back to back
                3: if (rnd() % 8 == 0) reset_pulse();
            endcase
        end

        // end at reset, sampled
        reset_pulse();
        stopped(100);

        if (checks < 1000 || samples < 100)
            $fatal(1, "logic bench: too few checks (%0d) or samples (%0d)",
                   checks, samples);
        $display("logic bench: %0d checks, %0d reset samples", checks, samples);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // a bench that hangs fails
    initial begin
        #(2ms);
        $fatal(1, "logic bench: watchdog at 2 ms");
    end

endmodule
