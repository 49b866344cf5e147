signoff run signoff/macula.toml --only =spec
