//------------------------------------------------------------------------------
// ctrl.sv  Control register of the quadrature channel, 3-wire serial write
//------------------------------------------------------------------------------
// An 8-bit word is written MSB first. sen high frames a word; sdata is sampled
// on the rising edge of sclk; the word is taken into the output register at the
// eighth rising edge of the frame, and the outputs change only then.
//   bit 0  en       bias on
//   bit 1  div_rst  holds the LO divider (cleared by a second write once the
//                   bias has settled)
//   bits 7:2        taken, drive nothing yet
// rst_n low (asynchronous) gives en = 0, div_rst = 1 and clears the frame.
//
// Choices where the word leaves room:
// - A frame cut short (sen falling before the eighth edge) changes nothing:
//   sen low clears the bit counter asynchronously, since sclk may stop between
//   writes and no edge would come to clear it.
// - Edges after the eighth in the same frame change nothing: the counter stops
//   at 8 and the shift register holds until sen falls. A host that writes two
//   words drops sen between them.
// - After rst_n rises with sen still high, counting starts again from the next
//   edge: that frame is a new frame.
//
// sclk up to 100 MHz: one 4-bit counter, a 7-bit shift register and an 8-bit
// word register, all on sclk.
//
// Time unit = precision = 1 ps: ngspice's Icarus shim (d_cosim, ivlng) turns
// Icarus's time steps into seconds by the time unit, so the two are kept equal,
// and 1 ps keeps the bridged edges where the analog run puts them.
`timescale 1ps/1ps

module ctrl (
    input  logic rst_n,    // asynchronous reset, active low
    input  logic sclk,     // serial clock, data sampled on its rising edge
    input  logic sdata,    // serial data, MSB first
    input  logic sen,      // frame: high while a word is written
    output logic en,       // word bit 0
    output logic div_rst   // word bit 1
);

    // Reset of the frame state: the chip reset or sen low.
    logic frame_rst_n;
    assign frame_rst_n = rst_n & sen;

    logic [3:0] count;     // rising edges taken in this frame, 0 to 8
    logic [6:0] shift;     // the first seven bits of the frame, last in at bit 0
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] word;      // the register; bits 7:2 drive nothing yet
    /* verilator lint_on UNUSEDSIGNAL */

    logic last;            // this edge is the eighth of the frame
    assign last = (count == 4'd7);

    // Frame state: counter and shift register.
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            count <= 4'd0;
            shift <= 7'd0;
        end else if (count < 4'd8) begin
            count <= count + 4'd1;
            shift <= {shift[5:0], sdata};
        end
    end

    // The word register: takes the frame at its eighth edge only.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            word <= 8'b0000_0010;          // en = 0, div_rst = 1
        else if (sen && last)
            word <= {shift, sdata};
    end

    assign en      = word[0];
    assign div_rst = word[1];

endmodule
