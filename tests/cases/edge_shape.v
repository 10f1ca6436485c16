// the library-edge circuit of tests/cases/edge_shape.sp, for OpenSTA
module edge_shape (lib, lib_end);
  input lib;
  output lib_end;
  wire lib_edge, lib_out;

  spx_inv_1 xlib_inv (.A(lib), .Y(lib_edge));
  spx_buf_2 xlib (.A(lib_edge), .X(lib_out));
  spx_clkbuf_4 xlib_load (.A(lib_out), .X(lib_end));
endmodule
