// Register block for the gain DAC, written from a microcontroller over SPI
// mode 0. A 16-bit frame (read flag, 7-bit address, data byte) is shifted in
// on the rising edges of sclk while cs_n is low, and a write lands on its 16th
// rising edge, so all five code bits move together. A read returns the data
// byte on sdo, changed on the falling edges of the frame's second half.
// Raising cs_n early abandons the frame and changes nothing.

module mitvga_ctrl (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       sdo,
    output logic [4:0] code,
    output logic       test_en
);

    localparam logic [6:0] ADDR_GAIN = 7'h00;
    localparam logic [6:0] ADDR_MODE = 7'h01;
    localparam logic [4:0] GAIN_RESET = 5'd16;
    localparam int FRAME_BITS = 16;

    // frame state, cleared whenever cs_n is high
    // The counter and both shifters are reset asynchronously by cs_n as well
    // as rst_n, because sclk may stop between frames and can't be relied on
    // to clear them.
    logic        frame_rst_n;
    logic [4:0]  bit_count;
    logic [14:0] shift_in;
    logic [7:0]  shift_out;

    assign frame_rst_n = rst_n & ~cs_n;

    // receive
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            bit_count <= '0;
            shift_in  <= '0;
        end else begin
            if (bit_count != FRAME_BITS[4:0])
                bit_count <= bit_count + 5'd1;
            shift_in <= {shift_in[13:0], sdi};
        end
    end

    // write on the 16th rising edge
    // Here shift_in holds the read flag, the address and data bits 7..1, and
    // sdi carries data bit 0.
    logic       write_now;
    logic [6:0] write_addr;

    assign write_now  = (bit_count == 5'd15) && !shift_in[14];
    assign write_addr = shift_in[13:7];

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= GAIN_RESET;
            test_en <= 1'b0;
        end else if (!cs_n && write_now) begin
            if (write_addr == ADDR_GAIN)
                code <= {shift_in[3:0], sdi};
            if (write_addr == ADDR_MODE)
                test_en <= sdi;
        end
    end

    // read data
    logic [6:0] read_addr;
    logic [7:0] read_data;

    assign read_addr = shift_in[6:0];

    always_comb begin
        case (read_addr)
            ADDR_GAIN: read_data = {3'b000, code};
            ADDR_MODE: read_data = {7'b0000000, test_en};
            default:   read_data = 8'h00;
        endcase
    end

    // transmit
    // After the 8th rising edge shift_in[7:0] holds the read flag and the
    // address, so the next falling edge puts data bit 7 on sdo.
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n)
            shift_out <= '0;
        else if (bit_count == 5'd8)
            shift_out <= shift_in[7] ? read_data : 8'h00;
        else
            shift_out <= {shift_out[6:0], 1'b0};
    end

    assign sdo = shift_out[7];

endmodule
