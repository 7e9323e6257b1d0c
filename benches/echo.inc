* Unit echo shape, written by kulta/echo.py: 3.0 ns 10-90 % rise, 5.0 ns FWHM
* The bench delays it by echo_start and scales it by amp; the current flows into INP and out of INN.
* Use a behavioural source, because a PWL source puts a breakpoint at every
* corner and each one forces several short time steps. Inside its expression
* a brace is replaced by text, not by a value, so each stands in parentheses.
becho inn inp i = ({amp}) * (time <= ({echo_start}) ? 0 : time < ({echo_start+5.08n}) ? 0.5 * (1 - cos(pi * (time - ({echo_start})) / 5.08n)) : time < ({echo_start+10n}) ? 0.5 * (1 + cos(pi * (time - ({echo_start+5.08n})) / 4.92n)) : 0)
