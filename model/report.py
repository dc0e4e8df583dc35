# ============================================================================
# report.py          model figures against the transistors
# ============================================================================
import json
import sys


def main(argv=None):
    paths = (argv if argv is not None else sys.argv[1:])
    if not paths:
        print("usage: python -m model.report model_fit.json ...", file=sys.stderr)
        return 2
    for path in paths:
        try:
            with open(path) as handle:
                record = json.load(handle)
            transistor, model = record["transistor"], record["model"]
            rows = [(f"Sdd21 at {record['ftone_ghz']:g} GHz", "dB", transistor["sdd21_db"], model["sdd21_db"]),
                    ("Sdd11", "dB", transistor["sdd11_db"], model["sdd11_db"]),
                    ("NF", "dB", transistor["nf_db"], model["nf_db"]),
                    ("NF from 70 ohm", "dB", transistor["nf_70_db"], model["nf_70_db"]),
                    ("NF from 140 ohm", "dB", transistor["nf_140_db"], model["nf_140_db"]),
                    ("NF from 100-j60 ohm", "dB", transistor["nf_xm60_db"], model["nf_xm60_db"]),
                    ("NF from 100+j60 ohm", "dB", transistor["nf_xp60_db"], model["nf_xp60_db"])]
            reactive = model["nf_error_reactive_db"]
            noise = record["noise_parameters"]
            zopt, gamma = noise["zopt_ohm"], noise["gamma_opt"]
            noise_line = (f"  noise parameters at {noise['frequency_ghz']:g} GHz from {len(noise['sources'])} "
                          f"transistor runs: NFmin {noise['nfmin_db']:.2f} dB, Rn {noise['rn_ohm']:.1f} ohm, "
                          f"Zopt {zopt[0]:.1f}{zopt[1]:+.1f}j ohm, Gamma_opt {gamma[0]:.3f} at {gamma[1]:.1f} deg "
                          f"({noise['reference_ohm']:g} ohm), residual {noise['residual_db']:.4f} dB")
            drive = transistor["drive"]
            ip1db, error = model["ip1db_dbm"], model["gain_error_db"]
            parameters = record["parameters"]
        except (OSError, ValueError, KeyError, TypeError) as problem:
            print(f"{path}: not a model fit record ({problem!r})", file=sys.stderr)
            return 1

        print(f"model at {record['corner']}, from {path}")
        print(f"  {'figure':<20}{'unit':<6}{'transistors':>12}{'model':>10}")
        for name, unit, left, right in rows:
            print(f"  {name:<20}{unit:<6}{left:>12.2f}{right:>10.2f}")
        print(f"  gain error {error:.3f} dB, IP1dB {ip1db:.2f} dBm from the model's drive sweep")
        print(f"  NF error from a reactive source {reactive:.3f} dB, the worse of 100-j60 and 100+j60 ohm")
        print(noise_line)
        points = ", ".join(f"{point['gain_db']:.2f} dB at {point['pin_dbm']:g} dBm" for point in drive)
        print(f"  transistor drive points: {points}")
        print("  parameters: " + ", ".join(f"{p['name']}={p['value']:.4g}{(' ' + p['unit']) if p['unit'] else ''}"
                                          for p in parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
