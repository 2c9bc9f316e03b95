# Moments at tt_025C_1v80

Made by `make statistics` (`bin/roleak moments -corner tt_025C_1v80`) from commit b8b99e5.

The mean and sigma of P of every state that passed the unseen-point gate come from a product quadrature of its hybrid model over the active factors, each a Gaussian of sigma 0.3333 in coded units. Each axis is split at 0, where the model has a kink, and each half is integrated with its own Gauss rule for the half-normal weight. The node count a half is raised until n and n + 1 agree to 1e-8 in mean and sigma, and the n + 1 result is used. An axis without a term is left out. The first-order transmission of moments (mean at nominal, sigma from the slopes at nominal, the mean of both sides' slopes) is printed beside it, as in the response-surface paper. The annex is `reports/annex_tt_025C_1v80.csv`.

## Closed form

A linear ln P = a x against the lognormal closed form:

| a | Mean | Closed form | Sigma | Closed form | Nodes a half |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 0.6 | 1.0202013400 | 1.0202013400 | 0.2060977765 | 0.2060977765 | 6 |
| -1.5 | 1.1331484531 | 1.1331484531 | 0.6039005332 | 0.6039005332 | 8 |

## States

| Cell | States | Axes | Nodes a half | sigma/mean | TOM sigma/mean | Seconds a state, mean and largest |
| --- | ---: | ---: | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2111o_1 | 32 | 4 | 6 to 8 | 12.96% to 38.00% | 12.21% to 35.01% | 0.172, 0.499 |
| sky130_fd_sc_hd__mux4_2 | 48 | 4 | 6 | 5.83% to 10.46% | 5.34% to 9.80% | 0.065, 0.073 |
| sky130_fd_sc_hd__fa_1 | 8 | 4 | 6 to 7 | 7.34% to 13.82% | 7.18% to 12.86% | 0.101, 0.139 |
| sky130_fd_sc_hd__xnor3_1 | 8 | 4 | 6 to 7 | 8.70% to 10.38% | 7.69% to 9.56% | 0.101, 0.166 |
| sky130_fd_sc_hd__nor4b_4 | 15 | 4 | 5 to 7 | 12.75% to 14.92% | 12.28% to 13.60% | 0.056, 0.131 |
| sky130_fd_sc_hd__ebufn_8 | 3 | 4 | 6 to 7 | 12.97% to 16.12% | 12.24% to 14.35% | 0.097, 0.149 |
| sky130_fd_sc_hd__inv_1 | 2 | 4 | 6 to 7 | 13.11% to 52.64% | 12.40% to 49.19% | 0.109, 0.150 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 6 to 8 | 13.11% to 53.02% | 12.41% to 49.57% | 0.174, 0.259 |
| sky130_fd_sc_hd__nor2_1 | 4 | 4 | 5 to 9 | 12.85% to 52.80% | 12.40% to 49.34% | 0.312, 1.008 |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 4 | 8 | 29.87% to 62.83% | 27.95% to 55.74% | 0.248, 0.251 |

The paper reports sigma/mean of 2.97% for its statistical design. The quadrature took 0.111 s a state on average over 126 states, 1.008 s at most.

## Second method

sky130_fd_sc_hd__clkinvlp_2 state 0 (`!A`), the state with the largest sigma/mean: the quadrature mean is 1.38646e-14 W and the mean of 100000 samples of the same model (seed 13) is 1.38513e-14 W, with a standard error of 2.77e-17 W. They are 0.48 standard errors apart, within the 4 allowed.

## States left out

These states missed the unseen-point gate, stand on the pending list and are not in the annex:

- sky130_fd_sc_hd__mux4_2 state 0 (`!A0&!A1&!A2&!A3&!S0&!S1`), -5.52%
- sky130_fd_sc_hd__mux4_2 state 4 (`!A0&!A1&!A2&A3&!S0&!S1`), -5.53%
- sky130_fd_sc_hd__mux4_2 state 9 (`!A0&!A1&A2&!A3&!S0&S1`), -5.09%
- sky130_fd_sc_hd__mux4_2 state 13 (`!A0&!A1&A2&A3&!S0&S1`), -5.04%
- sky130_fd_sc_hd__mux4_2 state 16 (`!A0&A1&!A2&!A3&!S0&!S1`), -5.53%
- sky130_fd_sc_hd__mux4_2 state 18 (`!A0&A1&!A2&!A3&S0&!S1`), -5.09%
- sky130_fd_sc_hd__mux4_2 state 20 (`!A0&A1&!A2&A3&!S0&!S1`), -5.53%
- sky130_fd_sc_hd__mux4_2 state 25 (`!A0&A1&A2&!A3&!S0&S1`), -5.07%
- sky130_fd_sc_hd__mux4_2 state 26 (`!A0&A1&A2&!A3&S0&!S1`), -5.07%
- sky130_fd_sc_hd__mux4_2 state 29 (`!A0&A1&A2&A3&!S0&S1`), -5.01%
- sky130_fd_sc_hd__mux4_2 state 32 (`A0&!A1&!A2&!A3&!S0&!S1`), -7.25%
- sky130_fd_sc_hd__mux4_2 state 36 (`A0&!A1&!A2&A3&!S0&!S1`), -7.22%
- sky130_fd_sc_hd__mux4_2 state 48 (`A0&A1&!A2&!A3&!S0&!S1`), -7.18%
- sky130_fd_sc_hd__mux4_2 state 50 (`A0&A1&!A2&!A3&S0&!S1`), -5.04%
- sky130_fd_sc_hd__mux4_2 state 52 (`A0&A1&!A2&A3&!S0&!S1`), -7.15%
- sky130_fd_sc_hd__mux4_2 state 58 (`A0&A1&A2&!A3&S0&!S1`), -5.01%
- sky130_fd_sc_hd__nor4b_4 state 1 (`!A&!B&!C&D_N`), 9.99%
- sky130_fd_sc_hd__ebufn_8 state 2 (`A&!TE_B`), 9.00%

No state was left out by the Monte Carlo gate.
