// Two domino stages and a checker

module two_cells (pc, a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f, done, err);
  input pc, a_t, a_f, b_t, b_f, c_t, c_f;
  output y_t, y_f, done, err;
  wire x_t, x_f;

  dr_and2 u1 (.PC(pc), .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .X_T(x_t), .X_F(x_f));
  dr_and2 u2 (.PC(pc), .A_T(x_t), .A_F(x_f), .B_T(c_t), .B_F(c_f), .X_T(y_t), .X_F(y_f));
  dr_chk2 u3 (.A_T(y_t), .A_F(y_f), .B_T(x_t), .B_F(x_f), .DONE(done), .ERR(err));
endmodule

// The same stages with PC from a kit buffer
module buffered_clock (clock, a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f, done, err);
  input clock, a_t, a_f, b_t, b_f, c_t, c_f;
  output y_t, y_f, done, err;
  wire pc;

  sg13g2_buf_4 driver (.A(clock), .X(pc));
  two_cells core (.pc(pc), .a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .c_t(c_t), .c_f(c_f),
                  .y_t(y_t), .y_f(y_f), .done(done), .err(err));
endmodule
