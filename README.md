# Lenif

Lenif is a charge-balancing relaxation oscillator in SKY130 whose pulse rate is linear in the current that enters its virtual ground: 2 kHz at 1 nA to 2 MHz at 1 uA. It lets the perturb-and-observe tracker of an RF-powered sensor chip see its rectifier's power across three decades.

## Commands

| Command | What it does |
|---|---|
| `make build` | Netlists every xschem leaf into build/xschem |
| `make sim` | Builds, then runs the function bench at the typical corner |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet.
