// Self-checking testbench for mitvga_ctrl against its own model of the register map
`timescale 1ns / 1ps

module tb_mitvga_ctrl;

    localparam real HALF_PERIOD = 50.0;

    logic       rst_n;
    logic       sclk;
    logic       cs_n;
    logic       sdi;
    logic       sdo;
    logic [4:0] code;
    logic       test_en;

    mitvga_ctrl dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .sdi(sdi),
        .sdo(sdo), .code(code), .test_en(test_en)
    );

    int failures = 0;
    int reset_unknown_outputs = 0;
    int transactions = 0;
    int writes = 0;
    int reads = 0;
    int short_frames = 0;
    int long_frames = 0;
    int pulsed_frames = 0;
    int resets = 0;
    int seed = 20261224;
    int count = 4000;

    // register map model
    logic [4:0] model_gain;
    logic       model_mode;

    function automatic void model_reset();
        model_gain = 5'd16;
        model_mode = 1'b0;
    endfunction

    function automatic void model_write(input logic [6:0] addr, input logic [7:0] data);
        if (addr == 7'h00) model_gain = data[4:0];
        else if (addr == 7'h01) model_mode = data[0];
    endfunction

    function automatic logic [7:0] model_read(input logic [6:0] addr);
        if (addr == 7'h00) return {3'b000, model_gain};
        if (addr == 7'h01) return {7'b0000000, model_mode};
        return 8'h00;
    endfunction

    // checks
    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0t: %s", $time, what);
    endtask

    task automatic check_outputs(input string where);
        if (code !== model_gain)
            fail($sformatf("%s: code %b, expected %b", where, code, model_gain));
        if (test_en !== model_mode)
            fail($sformatf("%s: test_en %b, expected %b", where, test_en, model_mode));
        if (sdo !== 1'b0)
            fail($sformatf("%s: sdo %b between frames, expected 0", where, sdo));
    endtask

    // The code must move once per write, in one step, so every change of the
    // bus is counted, and sdo may change only on a falling edge of sclk.
    int code_changes = 0;
    bit watching = 0;

    always @(code)
        if (watching) code_changes++;

    always @(sdo)
        if (watching && rst_n === 1'b1 && cs_n === 1'b0 && sclk !== 1'b0)
            fail($sformatf("sdo changed to %b while sclk is %b", sdo, sclk));

    // SPI master, mode 0
    // Bits are driven half a period before each rising edge and sdo is read
    // at the edge, as a microcontroller samples it. A burst is up to 40 bits
    // under one cs_n, which may be pulsed high before bit pulse_a or pulse_b
    // (-1 for none) to start a new frame. The model takes the first 16 bits of
    // each frame and ignores the rest, and the code is compared after every
    // rising edge, so a write that lands on any other edge is caught there.
    localparam int BURST_BITS = 40;

    int gain_moves = 0;

    task automatic burst(input logic [BURST_BITS-1:0] stream, input int bits,
                         input int pulse_a, input int pulse_b);
        logic [15:0] word;
        logic [7:0]  expected;
        logic        expect_sdo;
        int          position;

        word = '0;
        expected = 8'h00;
        position = 0;
        gain_moves = 0;
        cs_n = 1'b0;
        for (int i = 0; i < bits; i++) begin
            if (i > 0 && (i == pulse_a || i == pulse_b)) begin
                #(HALF_PERIOD / 4) cs_n = 1'b1;
                #(HALF_PERIOD / 4) cs_n = 1'b0;
                position = 0;
                word = '0;
            end
            sdi = stream[BURST_BITS - 1 - i];
            if (position < 16)
                word[15 - position] = sdi;
            if (position == 8)
                expected = model_read(word[14:8]);
            #(HALF_PERIOD);
            sclk = 1'b1;
            expect_sdo = (position >= 8 && position < 16 && word[15]) ? expected[15 - position] : 1'b0;
            if (sdo !== expect_sdo)
                fail($sformatf("sdo at bit %0d of a frame is %b, expected %b", position, sdo, expect_sdo));
            if (position == 15 && !word[15]) begin
                logic [4:0] gain_before;
                gain_before = model_gain;
                model_write(word[14:8], word[7:0]);
                if (model_gain != gain_before)
                    gain_moves++;
            end
            #1;
            if (code !== model_gain || test_en !== model_mode)
                fail($sformatf("bit %0d of a frame: code %b test_en %b, expected %b %b", position,
                               code, test_en, model_gain, model_mode));
            #(HALF_PERIOD - 1);
            sclk = 1'b0;
            position++;
        end
        sdi = 1'b0;
        #(HALF_PERIOD);
        cs_n = 1'b1;
        #(HALF_PERIOD);
    endtask

    // one burst, the code's changes counted against the model's
    task automatic checked_burst(input logic [BURST_BITS-1:0] stream, input int bits,
                                 input int pulse_a, input int pulse_b, input string what);
        code_changes = 0;
        burst(stream, bits, pulse_a, pulse_b);
        if (code_changes != gain_moves)
            fail($sformatf("%s: code changed %0d times, expected %0d", what, code_changes, gain_moves));
        check_outputs($sformatf("after %s", what));
        transactions++;
    endtask

    task automatic write(input logic [6:0] addr, input logic [7:0] data);
        checked_burst({1'b0, addr, data, 24'h000000}, 16, -1, -1,
                      $sformatf("write %h <= %h", addr, data));
        writes++;
    endtask

    task automatic read(input logic [6:0] addr, input logic [7:0] filler);
        checked_burst({1'b1, addr, filler, 24'h000000}, 16, -1, -1, $sformatf("read %h", addr));
        reads++;
    endtask

    task automatic short_frame(input logic [15:0] word, input int bits);
        checked_burst({word, 24'h000000}, bits, -1, -1, $sformatf("a frame of %0d bits", bits));
        short_frames++;
    endtask

    // Bits 17 to 40 of a frame must change nothing, even where they hold a
    // second whole word.
    task automatic long_frame(input logic [BURST_BITS-1:0] stream, input int bits);
        checked_burst(stream, bits, -1, -1, $sformatf("a frame of %0d bits", bits));
        long_frames++;
    endtask

    task automatic pulsed_frame(input logic [BURST_BITS-1:0] stream, input int bits,
                                input int pulse_a, input int pulse_b);
        checked_burst(stream, bits, pulse_a, pulse_b,
                      $sformatf("%0d bits with cs_n pulsed before bits %0d and %0d", bits, pulse_a, pulse_b));
        pulsed_frames++;
    endtask

    // Reset lands in the middle of a frame when bits is above zero.
    task automatic reset_pulse(input logic [15:0] word, input int bits);
        cs_n = 1'b0;
        for (int i = 0; i < bits; i++) begin
            sdi = word[15 - i];
            #(HALF_PERIOD) sclk = 1'b1;
            #(HALF_PERIOD) sclk = 1'b0;
        end
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #(HALF_PERIOD / 2) cs_n = 1'b1;
        #(HALF_PERIOD);
        rst_n = 1'b1;
        model_reset();
        #(HALF_PERIOD);
        check_outputs($sformatf("after a reset %0d bits into a frame", bits));
        resets++;
        transactions++;
    endtask

    function automatic logic [6:0] pick_addr();
        int choice = $unsigned($random(seed)) % 8;
        if (choice < 3) return 7'h00;
        if (choice < 6) return 7'h01;
        return 7'($random(seed));
    endfunction

    // Words of the register map back to back, so a second word would often write.
    function automatic logic [BURST_BITS-1:0] random_stream();
        logic [BURST_BITS-1:0] stream;
        stream = {1'($random(seed)), pick_addr(), 8'($random(seed)),
                  1'($random(seed)), pick_addr(), 8'($random(seed)), 8'($random(seed))};
        if ($unsigned($random(seed)) % 2) begin
            stream[BURST_BITS-1] = 1'b0;
            stream[BURST_BITS-17] = 1'b0;
        end
        return stream;
    endfunction

    // reset test
    // Every register starts unknown and every input but rst_n is unknown while
    // reset is held, then the inputs go idle before reset is released.
    task automatic reset_test();
        logic [6:0] unknown;
        rst_n = 1'b0;
        sclk = 1'bx;
        cs_n = 1'bx;
        sdi = 1'bx;
        #(HALF_PERIOD);
        sclk = 1'b0;
        #(HALF_PERIOD);
        sclk = 1'b1;
        #(HALF_PERIOD);
        sclk = 1'b0;
        cs_n = 1'b1;
        sdi = 1'b0;
        #(HALF_PERIOD);
        unknown = {$isunknown(sdo), $isunknown(test_en), $isunknown(code[4]), $isunknown(code[3]),
                   $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};
        rst_n = 1'b1;
        #(HALF_PERIOD);
        unknown |= {$isunknown(sdo), $isunknown(test_en), $isunknown(code[4]), $isunknown(code[3]),
                    $isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0])};
        reset_unknown_outputs = $countones(unknown);
        if (unknown != 0)
            $display("unknown after reset: sdo test_en code[4:0] = %b", unknown);
    endtask

    initial begin
        logic [7:0] data;
        int kind;
        int bits;
        int first;
        int second;

        $timeformat(-9, 0, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("transactions=%d", count));

        reset_test();
        model_reset();
        check_outputs("after the reset test");
        watching = 1;

        // directed
        read(7'h00, 8'h00);
        read(7'h01, 8'hff);
        write(7'h00, 8'h1f);
        write(7'h00, 8'h00);
        write(7'h00, 8'hea);
        read(7'h00, 8'h00);
        write(7'h01, 8'h01);
        read(7'h01, 8'h00);
        write(7'h01, 8'hfe);
        write(7'h7f, 8'hff);
        write(7'h02, 8'h1f);
        read(7'h7f, 8'h00);
        read(7'h02, 8'h00);
        write(7'h00, 8'h10);
        write(7'h00, 8'h0f);
        write(7'h01, 8'h01);
        short_frame({1'b0, 7'h00, 8'h05}, 15);
        short_frame({1'b0, 7'h01, 8'h00}, 15);
        short_frame({1'b0, 7'h00, 8'h05}, 1);
        short_frame({1'b1, 7'h00, 8'h00}, 12);
        read(7'h00, 8'h00);

        // long frames, two words under one cs_n, and cs_n pulses
        write(7'h00, 8'h04);
        long_frame({1'b0, 7'h00, 8'h04, 1'b0, 7'h00, 8'h1b, 8'h00}, 32);
        long_frame({1'b0, 7'h00, 8'h09, 1'b0, 7'h00, 8'h15, 8'h00}, 40);
        long_frame({1'b0, 7'h01, 8'h00, 1'b0, 7'h01, 8'h01, 8'h00}, 32);
        long_frame({1'b1, 7'h00, 8'h00, 1'b0, 7'h00, 8'h1e, 8'h00}, 32);
        long_frame({1'b0, 7'h00, 8'h11, 24'hffffff}, 17);
        read(7'h00, 8'h00);
        pulsed_frame({1'b0, 7'h00, 8'h05, 1'b0, 7'h00, 8'h06, 8'h00}, 32, 16, -1);
        pulsed_frame({1'b0, 7'h00, 8'h07, 1'b0, 7'h00, 8'h08, 8'h00}, 32, 12, -1);
        pulsed_frame({1'b1, 7'h00, 8'h00, 1'b1, 7'h01, 8'h00, 8'h00}, 32, 16, -1);
        pulsed_frame({1'b0, 7'h00, 8'h0a, 1'b0, 7'h00, 8'h0b, 8'h00}, 40, 8, 24);
        read(7'h00, 8'h00);
        reset_pulse({1'b0, 7'h00, 8'h03}, 15);
        read(7'h00, 8'h00);
        read(7'h01, 8'h00);

        // random
        while (transactions < count) begin
            kind = $unsigned($random(seed)) % 100;
            data = 8'($random(seed));
            if (kind < 30) begin
                write(pick_addr(), data);
            end else if (kind < 60) begin
                read(pick_addr(), data);
            end else if (kind < 72) begin
                bits = 1 + $unsigned($random(seed)) % 15;
                short_frame({1'($random(seed)), pick_addr(), data}, bits);
            end else if (kind < 84) begin
                bits = 17 + $unsigned($random(seed)) % 24;
                long_frame(random_stream(), bits);
            end else if (kind < 96) begin
                bits = 17 + $unsigned($random(seed)) % 24;
                first = 1 + $unsigned($random(seed)) % (bits - 1);
                second = ($unsigned($random(seed)) % 2) ? 1 + $unsigned($random(seed)) % (bits - 1) : -1;
                pulsed_frame(random_stream(), bits, first, second);
            end else begin
                bits = $unsigned($random(seed)) % 16;
                reset_pulse({1'($random(seed)), pick_addr(), data}, bits);
            end
        end

        $display("transactions = %0d", transactions);
        $display("writes = %0d", writes);
        $display("reads = %0d", reads);
        $display("short_frames = %0d", short_frames);
        $display("long_frames = %0d", long_frames);
        $display("pulsed_frames = %0d", pulsed_frames);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $finish;
    end

endmodule
