// ----------------------------------------------------------------------------
// lowifpole_curve.vams : fitted device current shared by the models
// ----------------------------------------------------------------------------

// I = exp(P(x) + y (a0 + a1 x + a2 x^2) + y^2 (b0 + b1 x)), x the scaled
// control voltage and y the second terminal voltage against its reference.
// Outside |x| <= 1 and |y| <= ymax the exponent goes on along its tangent,
// so a start-up or an overload never meets the polynomial's far ends.
analog function real fitted_current;
    input x, y, c0, c1, c2, c3, c4, c5, c6, a0, a1, a2, b0, b1, ymax;
    real x, y, c0, c1, c2, c3, c4, c5, c6, a0, a1, a2, b0, b1, ymax;
    real xc, yc, p, dp_dx, q, dq_dx, dq_dy;
    begin
        xc = min(max(x, -1.0), 1.0);
        yc = min(max(y, -ymax), ymax);
        p = c0 + xc * (c1 + xc * (c2 + xc * (c3 + xc * (c4 + xc * (c5 + xc * c6)))));
        dp_dx = c1 + xc * (2 * c2 + xc * (3 * c3 + xc * (4 * c4 + xc * (5 * c5 + xc * 6 * c6))));
        q = yc * (a0 + a1 * xc + a2 * xc * xc) + yc * yc * (b0 + b1 * xc);
        dq_dx = yc * (a1 + 2 * a2 * xc) + yc * yc * b1;
        dq_dy = a0 + a1 * xc + a2 * xc * xc + 2 * yc * (b0 + b1 * xc);
        fitted_current = exp(p + q + (dp_dx + dq_dx) * (x - xc) + dq_dy * (y - yc));
    end
endfunction

// 1 - exp(-v/vt), the drain factor that takes a channel current to zero at
// zero drain voltage; below -4 vt it goes on along its tangent
analog function real drain_factor;
    input v, vt;
    real v, vt, vc;
    begin
        vc = max(v, -4 * vt);
        drain_factor = 1 - exp(-vc / vt) + exp(-vc / vt) / vt * (v - vc);
    end
endfunction
