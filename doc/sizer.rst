Sizer
=====

Reading of the update equations
-------------------------------

The paper (Acceleration for Efficient Automated Generation of Operational Amplifiers, sections 2 and 3.1) writes its update for a performance :math:`f` and its specification :math:`f_{spec}`. The sizer reads :math:`f(p) - f_{spec}` as the distance :math:`D(p)`, the sum of the normalized shortfalls of every figure at the point :math:`p`. Every coordinate of :math:`p` lies in [0, 1] on the parameter's logarithmic scale, and the specification is met exactly when :math:`D = 0`. The equations below are therefore written for one scalar that the update drives to zero. The settings they use are listed here with their defaults.

.. list-table::
   :header-rows: 1

   * - Setting
     - Default
     - Meaning
   * - step, :math:`h`
     - 0.02
     - finite-difference step in normalized units
   * - alpha, :math:`\alpha`
     - 1.0
     - scaling of the linearized error in equation (2)
   * - max_step
     - 0.3
     - largest correction of one type in normalized units
   * - a, b
     - 0.5, 3
     - threshold and exponent of the bias-aware weights
   * - gamma, :math:`\gamma`
     - 0.5
     - step-back fraction
   * - delta, :math:`\delta`
     - 0.01
     - growth of the distance that still allows a gradient step
   * - method
     - type
     - type (equations 8 and 9), unified (5 and 6) or individual (7 and 4)

Gradient
~~~~~~~~

Equation (1) is a one-sided finite difference of the distance, one simulation per parameter:

.. math::

   g_j = \frac{D(p + h e_j) - D(p)}{h}

Where :math:`p_j + h > 1` the difference is taken inward, :math:`g_j = (D(p) - D(p - h e_j))/h`, so that no point leaves [0, 1]. A finite-difference point without a fresh result leaves parameter :math:`j` out of the gradient, and :math:`j` does not move in that step. A base point without a fresh result has an infinite distance and gives no gradient at all.

Correction
~~~~~~~~~~

A correction :math:`x` is the length of a move along the descent direction :math:`-g/\lVert g\rVert`. The linearized error of equations (3), (5) and (8) is

.. math::

   \epsilon(x) = D - G x

where :math:`G` is the norm of the gradient over the parameters that the correction moves. The linear model meets the specification at :math:`x_f = D/G`. Equation (2) trades the error against the size of the move:

.. math::

   \text{minimize} \quad e^{\alpha \epsilon(x)^2} + \lambda x^2

For a given :math:`\lambda`, the minimizer lies in :math:`(0, x_f)` and solves

.. math::

   \alpha G \epsilon \, e^{\alpha \epsilon^2} = \lambda x

whose left side falls and right side grows with :math:`x`, so it is found by bisection. Sweeping :math:`\lambda` traces the boundary curve, normalized as :math:`A = x/x_f` and

.. math::

   B = 1 - \frac{e^{\alpha \epsilon^2} - 1}{e^{\alpha D^2} - 1}

With :math:`u = \alpha D^2` and :math:`\epsilon = D(1 - A)`, its slope is

.. math::

   \frac{dB}{dA} = \frac{2u(1 - A)\, e^{u(1 - A)^2}}{e^u - 1}

which falls monotonically from above 2 at :math:`A = 0` to 0 at :math:`A = 1`. The correction is taken at the knee, where :math:`dB/dA = 1`. The sizer finds the knee by bisection on :math:`\log \lambda`, with :math:`x(\lambda)` from the inner bisection, and works in logarithms throughout so that a distance of 1000 does not overflow. The knee fraction :math:`A^*` depends on :math:`u` alone, so the correction is :math:`x = A^*(u)\, D/G`. Near the specification :math:`A^*` tends to 1/2, so each step removes half of the linearized distance. For a large distance :math:`A^*` is close to :math:`\ln(2u)/(2u)`, and the steps become short. The correction is then limited to max_step (0.3). This limit is not in the paper and was added by the project, because a small gradient norm otherwise gives a correction larger than the whole range.

The paper offers three ways to apply the correction, and the sizer implements all three.

.. list-table::
   :header-rows: 1

   * - Method
     - Equations
     - Error
     - Move of parameter :math:`j`
   * - unified
     - (5), (6)
     - :math:`D - \lVert g\rVert x`, one :math:`x` for every kept parameter
     - :math:`w_j x \,(-g_j/\lVert g\rVert)`
   * - individual
     - (7), (4)
     - :math:`D - |g_j| x_j`, one :math:`x_j` per parameter
     - :math:`w_j x_j \,(-\operatorname{sign} g_j)`
   * - type (default)
     - (8), (9)
     - :math:`D - \lVert g_k\rVert x_k`, one :math:`x_k` per type
     - :math:`w_j x_k \,(-g_j/\lVert g_k\rVert)`

The types are those of the problem file (current, voltage, width, length, resistor, capacitor). Note that in equations (6) and (9) the paper adds one scalar to every parameter. The sizer instead moves each parameter along its own descent direction, so that a parameter whose gradient is positive is not pushed the wrong way. A type, or the whole point in the unified method, whose kept gradient norm is zero does not move.

Gradient pruning
~~~~~~~~~~~~~~~~

Before the correction, the gradients are split by type (section 2.3 of the paper). Within a type, parameter :math:`j` is dropped when

.. math::

   |g_j| > 10 \cdot \operatorname{mean}_{i \ne j} |g_i|

over the other parameters of the type that have a gradient. Every parameter is tested against the same unpruned gradient. A type with a single parameter keeps it. The rule is applied literally when the others' mean is zero, so a parameter with any gradient is then dropped, and the type moves only its zero-gradient parameters, which is to say not at all. A dropped parameter does not move. Pruning can be turned off, and it applies within types in every method.

Bias-aware weights
~~~~~~~~~~~~~~~~~~

Equation (10) sets the weights from :math:`r`, the worst ratio of a figure to its bound (inverted for an upper bound), taken no larger than 1:

.. math::

   w_B = 1,\ w_O = 0 \quad \text{if } r \le a; \qquad
   w_B = 1 - r^b,\ w_O = r^b \quad \text{otherwise}

Here :math:`w_B` applies to bias-type parameters (bias = true in the problem file) and :math:`w_O` to every other parameter. A point without a result has :math:`r = -\infty`. Equation (11) scales each move by its weight, :math:`p_{new} = p + w \cdot \Delta p`, and the new point is clipped to [0, 1]. Note that at or below :math:`r = a` a figure that only non-bias parameters affect cannot change.

Step back
~~~~~~~~~

Line 1 of Algorithm 1 takes a gradient step when :math:`d_t - d_{t-1} < \delta`, which includes every improvement and a growth smaller than :math:`\delta`, and always in a unit's first iteration. The current point is then locked as :math:`p_{lock}`. Otherwise line 12 moves the unit back towards the locked point without simulating:

.. math::

   p_{t+1} = (1 - \gamma)\, p_t + \gamma\, p_{lock}

A point without a result counts as grown. A unit that has no locked point yet stays where it is.

Worked example
~~~~~~~~~~~~~~

The point has four parameters of two types. Its figures are a gain of 800 against a lower bound of 1000 and a power of 1.6 against an upper bound of 1.0, so :math:`D = 0.2 + 0.6 = 0.8` and :math:`r = \min(0.8, 1/1.6) = 0.625`.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Type
     - Bias
     - :math:`p`
     - :math:`g`
   * - ibias
     - current
     - yes
     - 0.4000
     - -1.6
   * - w1
     - width
     - no
     - 0.5000
     - 0.4
   * - w2
     - width
     - no
     - 0.3000
     - -0.3
   * - w3
     - width
     - no
     - 0.7000
     - 8.0

Pruning keeps ibias, the only current. Among the widths, w3 is dropped because 8.0 exceeds 10 times the mean of 0.4 and 0.3 (3.5), while w1 (0.4 against 41.5) and w2 (0.3 against 42.0) are kept. Because :math:`r = 0.625 > a`, the weights are :math:`w_B = 1 - 0.625^3 = 0.7559` for ibias and :math:`w_O = 0.625^3 = 0.2441` for the widths.

Both types see :math:`u = \alpha D^2 = 0.64`, and the knee solves :math:`1.28(1 - A)\, e^{0.64(1 - A)^2} = e^{0.64} - 1 = 0.8965`, so :math:`A^* = 0.4308`.

.. list-table::
   :header-rows: 1

   * - Type
     - :math:`G_k`
     - :math:`x_f`
     - Knee :math:`x`
     - :math:`x_k`
   * - current
     - 1.6
     - 0.5000
     - 0.2154
     - 0.2154
   * - width
     - 0.5
     - 1.6000
     - 0.6893
     - 0.3000 (max_step)

The moves are :math:`0.7559 \times 0.2154 \times 1 = +0.1628` for ibias, :math:`0.2441 \times 0.3 \times (-0.8) = -0.0586` for w1, :math:`0.2441 \times 0.3 \times 0.6 = +0.0439` for w2, and none for w3. The point moves from (0.4000, 0.5000, 0.3000, 0.7000) to (0.5628, 0.4414, 0.3439, 0.7000).
